* ----------------------------------------------------------------------------
* bankdrv.sp  Coarse bank drivers, fast close and late open
* ----------------------------------------------------------------------------
* A carry opens some bits and closes others. Each bit's first stage pulls up
* hard but pulls down through two stacked fins into cdelay, so a falling cn
* closes the switches within a few stage delays, while a rising cn opens them
* only once every closing bit has settled. A carry then passes through a larger
* code and can only lengthen a period.
*
* An open cell's bottom plate follows its node up through the capacitor, so a
* switch that closes while the node is high pulls the node down with it. On
* one node alone, bit 7 kicks the node by about 0.3 V and can bring the
* next falling edge early (close kick). Bits 5 to 7 therefore close on a
* ramp of about 0.3 ns, which lets the ring stage hold the node while the
* bottom plate discharges.

.subckt bankbit cn gate vdd vss pout=1 nout=1 nmid=1

* opens start about 2.5 times the slowest close (bit 7) after the code edge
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


.subckt bankramp cn gate vdd vss pout=1 nout=1 cramp=0

* as bankbit
.param cdelay = 55f

* ----------------------------------------------------------------------------
* Delay stage and predriver
* ----------------------------------------------------------------------------
Np1 slow cn  vdd vdd pmos_rvt l=20n nfin=8
Nn1 slow cn  mid vss nmos_rvt l=20n nfin=1
Nn0 mid  cn  vss vss nmos_rvt l=20n nfin=1
Cd  slow vss {cdelay*cap_scale}
Cw1 slow vss {wire_ff*1f*cap_scale}
Cw0 mid  vss {wire_ff*1f*cap_scale}
Np2 pre  slow vdd vdd pmos_rvt l=20n nfin=1
Nn2 pre  slow vss vss nmos_rvt l=20n nfin=1
Cw2 pre  vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* three stacked pull-up devices set the close ramp, about a third of the
* drive of one of them
Np3a gate pre  sa  vdd pmos_rvt l=20n nfin={pout}
Np3b sa   pre  sb  vdd pmos_rvt l=20n nfin={pout}
Np3c sb   pre  vdd vdd pmos_rvt l=20n nfin={pout}
Cwa  sa   vss {wire_ff*1f*cap_scale}
Cwb  sb   vss {wire_ff*1f*cap_scale}
Nn3  gate pre  vss vss nmos_rvt l=20n nfin={nout}
* cramp brings a light bit's ramp to that of bit 7
Cr   gate vss {cramp*cap_scale}

.ends bankramp


.subckt bankdrv cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 c7 c6 c5 c4 c3 c2 c1 c0 vdd vss

* One block drives one ring node, so bit k drives 2^k switch fins of about
* 0.042 fF each. Bits 5 to 7 ramp with one stacked pull-up fin per 96 to 192
* load fins, and bits 0 to 4 close at once with one fin. Bit 5 carries
* another 1.4 fF on its gate, so that its load over its drive matches bits 6
* and 7.
* When a large bit closes on its node alone, the open bits of that node
* bounce through their switches' gate-drain overlap. The pull-down of bits 5
* to 7 holds one fin per 32 load fins against that bounce.
Xb7 cn7 c7 vdd vss bankramp pout=2 nout=4
Xb6 cn6 c6 vdd vss bankramp pout=1 nout=2
Xb5 cn5 c5 vdd vss bankramp pout=1 nout=1 cramp=1.4f
Xb4 cn4 c4 vdd vss bankbit  pout=1 nout=1 nmid=1
Xb3 cn3 c3 vdd vss bankbit  pout=1 nout=1 nmid=1
Xb2 cn2 c2 vdd vss bankbit  pout=1 nout=1 nmid=1
Xb1 cn1 c1 vdd vss bankbit  pout=1 nout=1 nmid=1
Xb0 cn0 c0 vdd vss bankbit  pout=1 nout=1 nmid=1

.ends bankdrv
