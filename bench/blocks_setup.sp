block bench, synchroniser sampling offset
* ----------------------------------------------------------------------------
* blocks_setup.sp  Synchroniser setup time from staggered data edges
* ----------------------------------------------------------------------------

.include corner.spi

* reference high level and stop time, set by blocks.py
.param ref_high=0.7
.param tstop=7.5000e-10

vdd vdd 0 {vdd}

* one reference edge for every copy, 40 ps edges
vref refs 0 pulse(0 {ref_high} 3.000e-10 40p 40p 1.960000e-09 4.000000e-09)

* refrx and sync2 copies, each bit with its own data edge
.include copies.spi

* saved and written vectors follow the copies
.include probes.spi
.option klu method=trap
.tran 2.0e-12 {tstop} uic

.control
set wr_singlescale
set run = setup0
run
.include write.spi
echo DONE
.endc
.end
