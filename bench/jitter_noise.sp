jitter bench, device noise at one bias point
* ----------------------------------------------------------------------------
* jitter_noise.sp  Noise of each clock path device at bias
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the deck keeps the default solver.

.include corner.spi

vin in 0 dc 0 ac 1

* each device on its own DC sources, drain current into a 1 ohm CCVS
.include devices.spi

.control
set run = noise_00
.include analyses.spi
set wr_singlescale
.include write.spi
echo DONE
.endc
.end
