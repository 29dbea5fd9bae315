* ----------------------------------------------------------------------------
* sync2.sp  Two-flop synchroniser of the Gray count
* ----------------------------------------------------------------------------
* Static master-slave flops, transmission-gate data path with clocked
* feedback inverters. A Gray input moves one bit at a time, so a metastable
* first stage can only read the old count or the new one.

.subckt sync2 clk_ref g2 g1 g0 cg2 cg1 cg0 vdd vss

* ----------------------------------------------------------------------------
* Local clock phases
* ----------------------------------------------------------------------------
* each phase drives 24 fins of transmission and feedback gates
Nnk1 ckb clk_ref vss vss nmos_rvt l=20n nfin=3
Npk1 ckb clk_ref vdd vdd pmos_rvt l=20n nfin=3
Nnk2 ckd ckb     vss vss nmos_rvt l=20n nfin=3
Npk2 ckd ckb     vdd vdd pmos_rvt l=20n nfin=3
Cwk1 ckb vss {wire_ff*1f*cap_scale}
Cwk2 ckd vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* flop a2: g2 to s2, minimum devices throughout
Nnta21 g2 ckb m1a2 vss nmos_rvt l=20n nfin=1
Npta21 g2 ckd m1a2 vdd pmos_rvt l=20n nfin=1
Nnia21 m2a2 m1a2 vss vss nmos_rvt l=20n nfin=1
Npia21 m2a2 m1a2 vdd vdd pmos_rvt l=20n nfin=1
Npfa21 pma2 m2a2 vdd vdd pmos_rvt l=20n nfin=1
Npfa22 m1a2 ckb pma2 vdd pmos_rvt l=20n nfin=1
Nnfa22 m1a2 ckd nma2 vss nmos_rvt l=20n nfin=1
Nnfa21 nma2 m2a2 vss vss nmos_rvt l=20n nfin=1
Nnta22 m2a2 ckd s1a2 vss nmos_rvt l=20n nfin=1
Npta22 m2a2 ckb s1a2 vdd pmos_rvt l=20n nfin=1
Nnia22 s2 s1a2 vss vss nmos_rvt l=20n nfin=1
Npia22 s2 s1a2 vdd vdd pmos_rvt l=20n nfin=1
Npfa23 psa2 s2 vdd vdd pmos_rvt l=20n nfin=1
Npfa24 s1a2 ckd psa2 vdd pmos_rvt l=20n nfin=1
Nnfa24 s1a2 ckb nsa2 vss nmos_rvt l=20n nfin=1
Nnfa23 nsa2 s2 vss vss nmos_rvt l=20n nfin=1
Cwa21 m1a2 vss {wire_ff*1f*cap_scale}
Cwa22 m2a2 vss {wire_ff*1f*cap_scale}
Cwa23 s1a2 vss {wire_ff*1f*cap_scale}
Cwa24 s2 vss {wire_ff*1f*cap_scale}
Csa21 pma2 vss {wire_ff*1f*cap_scale}
Csa22 nma2 vss {wire_ff*1f*cap_scale}
Csa23 psa2 vss {wire_ff*1f*cap_scale}
Csa24 nsa2 vss {wire_ff*1f*cap_scale}

* flop a1: g1 to s1, minimum devices throughout
Nnta11 g1 ckb m1a1 vss nmos_rvt l=20n nfin=1
Npta11 g1 ckd m1a1 vdd pmos_rvt l=20n nfin=1
Nnia11 m2a1 m1a1 vss vss nmos_rvt l=20n nfin=1
Npia11 m2a1 m1a1 vdd vdd pmos_rvt l=20n nfin=1
Npfa11 pma1 m2a1 vdd vdd pmos_rvt l=20n nfin=1
Npfa12 m1a1 ckb pma1 vdd pmos_rvt l=20n nfin=1
Nnfa12 m1a1 ckd nma1 vss nmos_rvt l=20n nfin=1
Nnfa11 nma1 m2a1 vss vss nmos_rvt l=20n nfin=1
Nnta12 m2a1 ckd s1a1 vss nmos_rvt l=20n nfin=1
Npta12 m2a1 ckb s1a1 vdd pmos_rvt l=20n nfin=1
Nnia12 s1 s1a1 vss vss nmos_rvt l=20n nfin=1
Npia12 s1 s1a1 vdd vdd pmos_rvt l=20n nfin=1
Npfa13 psa1 s1 vdd vdd pmos_rvt l=20n nfin=1
Npfa14 s1a1 ckd psa1 vdd pmos_rvt l=20n nfin=1
Nnfa14 s1a1 ckb nsa1 vss nmos_rvt l=20n nfin=1
Nnfa13 nsa1 s1 vss vss nmos_rvt l=20n nfin=1
Cwa11 m1a1 vss {wire_ff*1f*cap_scale}
Cwa12 m2a1 vss {wire_ff*1f*cap_scale}
Cwa13 s1a1 vss {wire_ff*1f*cap_scale}
Cwa14 s1 vss {wire_ff*1f*cap_scale}
Csa11 pma1 vss {wire_ff*1f*cap_scale}
Csa12 nma1 vss {wire_ff*1f*cap_scale}
Csa13 psa1 vss {wire_ff*1f*cap_scale}
Csa14 nsa1 vss {wire_ff*1f*cap_scale}

* flop a0: g0 to s0, minimum devices throughout
Nnta01 g0 ckb m1a0 vss nmos_rvt l=20n nfin=1
Npta01 g0 ckd m1a0 vdd pmos_rvt l=20n nfin=1
Nnia01 m2a0 m1a0 vss vss nmos_rvt l=20n nfin=1
Npia01 m2a0 m1a0 vdd vdd pmos_rvt l=20n nfin=1
Npfa01 pma0 m2a0 vdd vdd pmos_rvt l=20n nfin=1
Npfa02 m1a0 ckb pma0 vdd pmos_rvt l=20n nfin=1
Nnfa02 m1a0 ckd nma0 vss nmos_rvt l=20n nfin=1
Nnfa01 nma0 m2a0 vss vss nmos_rvt l=20n nfin=1
Nnta02 m2a0 ckd s1a0 vss nmos_rvt l=20n nfin=1
Npta02 m2a0 ckb s1a0 vdd pmos_rvt l=20n nfin=1
Nnia02 s0 s1a0 vss vss nmos_rvt l=20n nfin=1
Npia02 s0 s1a0 vdd vdd pmos_rvt l=20n nfin=1
Npfa03 psa0 s0 vdd vdd pmos_rvt l=20n nfin=1
Npfa04 s1a0 ckd psa0 vdd pmos_rvt l=20n nfin=1
Nnfa04 s1a0 ckb nsa0 vss nmos_rvt l=20n nfin=1
Nnfa03 nsa0 s0 vss vss nmos_rvt l=20n nfin=1
Cwa01 m1a0 vss {wire_ff*1f*cap_scale}
Cwa02 m2a0 vss {wire_ff*1f*cap_scale}
Cwa03 s1a0 vss {wire_ff*1f*cap_scale}
Cwa04 s0 vss {wire_ff*1f*cap_scale}
Csa01 pma0 vss {wire_ff*1f*cap_scale}
Csa02 nma0 vss {wire_ff*1f*cap_scale}
Csa03 psa0 vss {wire_ff*1f*cap_scale}
Csa04 nsa0 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* flop b2: s2 to cg2, minimum devices throughout
Nntb21 s2 ckb m1b2 vss nmos_rvt l=20n nfin=1
Nptb21 s2 ckd m1b2 vdd pmos_rvt l=20n nfin=1
Nnib21 m2b2 m1b2 vss vss nmos_rvt l=20n nfin=1
Npib21 m2b2 m1b2 vdd vdd pmos_rvt l=20n nfin=1
Npfb21 pmb2 m2b2 vdd vdd pmos_rvt l=20n nfin=1
Npfb22 m1b2 ckb pmb2 vdd pmos_rvt l=20n nfin=1
Nnfb22 m1b2 ckd nmb2 vss nmos_rvt l=20n nfin=1
Nnfb21 nmb2 m2b2 vss vss nmos_rvt l=20n nfin=1
Nntb22 m2b2 ckd s1b2 vss nmos_rvt l=20n nfin=1
Nptb22 m2b2 ckb s1b2 vdd pmos_rvt l=20n nfin=1
Nnib22 cg2 s1b2 vss vss nmos_rvt l=20n nfin=1
Npib22 cg2 s1b2 vdd vdd pmos_rvt l=20n nfin=1
Npfb23 psb2 cg2 vdd vdd pmos_rvt l=20n nfin=1
Npfb24 s1b2 ckd psb2 vdd pmos_rvt l=20n nfin=1
Nnfb24 s1b2 ckb nsb2 vss nmos_rvt l=20n nfin=1
Nnfb23 nsb2 cg2 vss vss nmos_rvt l=20n nfin=1
Cwb21 m1b2 vss {wire_ff*1f*cap_scale}
Cwb22 m2b2 vss {wire_ff*1f*cap_scale}
Cwb23 s1b2 vss {wire_ff*1f*cap_scale}
Cwb24 cg2 vss {wire_ff*1f*cap_scale}
Csb21 pmb2 vss {wire_ff*1f*cap_scale}
Csb22 nmb2 vss {wire_ff*1f*cap_scale}
Csb23 psb2 vss {wire_ff*1f*cap_scale}
Csb24 nsb2 vss {wire_ff*1f*cap_scale}

* flop b1: s1 to cg1, minimum devices throughout
Nntb11 s1 ckb m1b1 vss nmos_rvt l=20n nfin=1
Nptb11 s1 ckd m1b1 vdd pmos_rvt l=20n nfin=1
Nnib11 m2b1 m1b1 vss vss nmos_rvt l=20n nfin=1
Npib11 m2b1 m1b1 vdd vdd pmos_rvt l=20n nfin=1
Npfb11 pmb1 m2b1 vdd vdd pmos_rvt l=20n nfin=1
Npfb12 m1b1 ckb pmb1 vdd pmos_rvt l=20n nfin=1
Nnfb12 m1b1 ckd nmb1 vss nmos_rvt l=20n nfin=1
Nnfb11 nmb1 m2b1 vss vss nmos_rvt l=20n nfin=1
Nntb12 m2b1 ckd s1b1 vss nmos_rvt l=20n nfin=1
Nptb12 m2b1 ckb s1b1 vdd pmos_rvt l=20n nfin=1
Nnib12 cg1 s1b1 vss vss nmos_rvt l=20n nfin=1
Npib12 cg1 s1b1 vdd vdd pmos_rvt l=20n nfin=1
Npfb13 psb1 cg1 vdd vdd pmos_rvt l=20n nfin=1
Npfb14 s1b1 ckd psb1 vdd pmos_rvt l=20n nfin=1
Nnfb14 s1b1 ckb nsb1 vss nmos_rvt l=20n nfin=1
Nnfb13 nsb1 cg1 vss vss nmos_rvt l=20n nfin=1
Cwb11 m1b1 vss {wire_ff*1f*cap_scale}
Cwb12 m2b1 vss {wire_ff*1f*cap_scale}
Cwb13 s1b1 vss {wire_ff*1f*cap_scale}
Cwb14 cg1 vss {wire_ff*1f*cap_scale}
Csb11 pmb1 vss {wire_ff*1f*cap_scale}
Csb12 nmb1 vss {wire_ff*1f*cap_scale}
Csb13 psb1 vss {wire_ff*1f*cap_scale}
Csb14 nsb1 vss {wire_ff*1f*cap_scale}

* flop b0: s0 to cg0, minimum devices throughout
Nntb01 s0 ckb m1b0 vss nmos_rvt l=20n nfin=1
Nptb01 s0 ckd m1b0 vdd pmos_rvt l=20n nfin=1
Nnib01 m2b0 m1b0 vss vss nmos_rvt l=20n nfin=1
Npib01 m2b0 m1b0 vdd vdd pmos_rvt l=20n nfin=1
Npfb01 pmb0 m2b0 vdd vdd pmos_rvt l=20n nfin=1
Npfb02 m1b0 ckb pmb0 vdd pmos_rvt l=20n nfin=1
Nnfb02 m1b0 ckd nmb0 vss nmos_rvt l=20n nfin=1
Nnfb01 nmb0 m2b0 vss vss nmos_rvt l=20n nfin=1
Nntb02 m2b0 ckd s1b0 vss nmos_rvt l=20n nfin=1
Nptb02 m2b0 ckb s1b0 vdd pmos_rvt l=20n nfin=1
Nnib02 cg0 s1b0 vss vss nmos_rvt l=20n nfin=1
Npib02 cg0 s1b0 vdd vdd pmos_rvt l=20n nfin=1
Npfb03 psb0 cg0 vdd vdd pmos_rvt l=20n nfin=1
Npfb04 s1b0 ckd psb0 vdd pmos_rvt l=20n nfin=1
Nnfb04 s1b0 ckb nsb0 vss nmos_rvt l=20n nfin=1
Nnfb03 nsb0 cg0 vss vss nmos_rvt l=20n nfin=1
Cwb01 m1b0 vss {wire_ff*1f*cap_scale}
Cwb02 m2b0 vss {wire_ff*1f*cap_scale}
Cwb03 s1b0 vss {wire_ff*1f*cap_scale}
Cwb04 cg0 vss {wire_ff*1f*cap_scale}
Csb01 pmb0 vss {wire_ff*1f*cap_scale}
Csb02 nmb0 vss {wire_ff*1f*cap_scale}
Csb03 psb0 vss {wire_ff*1f*cap_scale}
Csb04 nsb0 vss {wire_ff*1f*cap_scale}

.ends sync2
