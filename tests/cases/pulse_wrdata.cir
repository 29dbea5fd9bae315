Pulse clocks written in both wrdata layouts
* ----------------------------------------------------------------------------
* pulse_wrdata.cir  Known clocks for the wrdata reader tests
* ----------------------------------------------------------------------------

* clock sources
vclk  clk  0 pulse(0 0.7 0.1n 50p 50p 350p 1n)   ; 1 GHz, 40 % high at 0.35 V
vhalf half 0 pulse(0.7 0 0.2n 50p 50p 950p 2n)  ; 500 MHz, 50 % high at 0.35 V
rclk  clk  0 1k
rhalf half 0 1k

.control
tran 50p 3n
wrdata pulse_pairs.txt v(clk) v(half)
set wr_singlescale
wrdata pulse_single.txt v(clk) v(half)
.endc
.end
