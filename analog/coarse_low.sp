* ----------------------------------------------------------------------------
* coarse_low.sp  Large coarse bank bit, closing while its node is low
* ----------------------------------------------------------------------------
* An open cell's bottom plate follows its node up through the capacitor, so a
* large switch that closes while the node is high drains that charge out of
* the node and brings its next falling edge early. Here the switch gate can
* rise only through a device held by the node itself, so the switch closes
* while the node is low and the plate sits near ground. It opens at once, so
* a carry's opens keep the order that the bank drivers give them. pull and
* hold are the fins of the gate pull-up and pull-down.

.subckt coarse_low node code vdd vss fins=128 step=25.6f pull=8 hold=4

* The node-held device adds its channel to the node only while the cell is
* closed, about 0.02 fF a fin at typical (all-node step at 31/32 of the ring
* bench). The capacitor is made smaller by as much, so the bit keeps its
* binary weight.
.param cpull = 0.02f

Xcell node gate vdd vss cap_coarse fins={fins} step={step - pull*cpull}

* code inverted, one fin, since it drives only the hold fins
Npi   codeb code  vdd  vdd pmos_rvt l=20n nfin=1
Nni   codeb code  vss  vss nmos_rvt l=20n nfin=1
Cwi   codeb vss {wire_ff*1f*cap_scale}

* The gate takes its charge from the code line through a device held by the
* node. pull is one fin per 16 switch fins, which brings the gate up in
* about 70 ps at typical. A code that arrives just before the node rises
* leaves the gate part-way up until the next low half-period.
Npn   gate  node  code vdd pmos_rvt l=20n nfin={pull}

* hold is one fin per 32 switch fins, and at least one, which keeps the
* open gate down against the bounce of the swinging plate through the
* gate-drain overlap
Nnh   gate  codeb vss  vss nmos_rvt l=20n nfin={hold}
Cwg   gate  vss {wire_ff*1f*cap_scale}

.ends coarse_low
