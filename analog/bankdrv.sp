* ----------------------------------------------------------------------------
* bankdrv.sp  Coarse bank drivers, fast close and late open
* ----------------------------------------------------------------------------
* A carry opens some bits and closes others. Each bit's first stage pulls up
* hard but pulls down through two stacked fins into cdelay, so a falling cn
* closes the switches within a few stage delays, while a rising cn opens them
* only once every closing bit has settled. A carry then passes through a larger
* code and can only lengthen a period.
*
* Bits 4 to 7 drive the code input of a ring cell that closes its switch
* while its node is low, up to half a ring period after the code arrives.
* The open delay covers that wait at the slowest ring of the range.

.subckt bankbit cn gate vdd vss pout=1 nout=1 nmid=1

* Opens start about 1.1 ns after the code edge at typical and 1.7 ns at
* slow, which covers a close that waits half a period of the ring at the
* bottom of its range (about 1.25 ns at slow).
.param cdelay = 55f

* ----------------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------------
* 8 p-fins recharge cdelay quickly, so a close hardly waits on it
Np1 slow cn  vdd vdd pmos_rvt l=20n nfin=8
Nn1 slow cn  mid vss nmos_rvt l=20n nfin=1
Nn0 mid  cn  vss vss nmos_rvt l=20n nfin=1
Cd  slow vss {cdelay*cap_scale}
Cw1 slow vss {wire_ff*1f*cap_scale}
Cw0 mid  vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Predriver
* ----------------------------------------------------------------------------
* the n-side switches the output pull-up on, so it is the wider one
Np2 pre  slow vdd vdd pmos_rvt l=20n nfin=1
Nn2 pre  slow vss vss nmos_rvt l=20n nfin={nmid}
Cw2 pre  vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
Np3 gate pre  vdd vdd pmos_rvt l=20n nfin={pout}
Nn3 gate pre  vss vss nmos_rvt l=20n nfin={nout}

.ends bankbit


.subckt bankdrv cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss

* One block drives one ring node. Bits 0 to 3 drive 2^k switch fins of
* about 0.042 fF each with one fin. Bits 4 to 7 charge their cell's switch
* gate through the cell while the node is low, so they pull up with one fin
* per 32 switch fins, and at least one, and pull down only the cell's
* one-fin code inverter.
Xb7 cn7 c7 vdd vss bankbit pout=4 nout=1 nmid=1
Xb6 cn6 c6 vdd vss bankbit pout=2 nout=1 nmid=1
Xb5 cn5 c5 vdd vss bankbit pout=1 nout=1 nmid=1
Xb4 cn4 c4 vdd vss bankbit pout=1 nout=1 nmid=1
Xb3 cn3 c3 vdd vss bankbit pout=1 nout=1 nmid=1
Xb2 cn2 c2 vdd vss bankbit pout=1 nout=1 nmid=1
Xb1 cn1 c1 vdd vss bankbit pout=1 nout=1 nmid=1
Xb0 cn0 c0 vdd vss bankbit pout=1 nout=1 nmid=1

.ends bankdrv
