* ----------------------------------------------------------------------------
* sync2.sp  Two-flop synchroniser of the ring-cycle count
* ----------------------------------------------------------------------------
* Static master-slave flops, transmission-gate data path with clocked
* feedback inverters, two a bit for the eight bits of B, A and j. The
* decode reads a counter only while it is settled, so a bit caught in
* transition resolves either way without harm.

.subckt sync2 clk_ref h2 h1 h0 g2 g1 g0 j1 j0 ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0 vdd vss

* ----------------------------------------------------------------------------
* Local clock phases
* ----------------------------------------------------------------------------
* each phase drives 64 fins of transmission and feedback gates, ckb the
* ckd inverter too
Nnk1 ckb clk_ref vss vss nmos_rvt l=20n nfin=8
Npk1 ckb clk_ref vdd vdd pmos_rvt l=20n nfin=8
Nnk2 ckd ckb     vss vss nmos_rvt l=20n nfin=8
Npk2 ckd ckb     vdd vdd pmos_rvt l=20n nfin=8
Cwk1 ckb vss {wire_ff*1f*cap_scale}
Cwk2 ckd vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* flop ah2: h2 to sh2, minimum devices throughout
Nntah21 h2 ckb m1ah2 vss nmos_rvt l=20n nfin=1
Nptah21 h2 ckd m1ah2 vdd pmos_rvt l=20n nfin=1
Nniah21 m2ah2 m1ah2 vss vss nmos_rvt l=20n nfin=1
Npiah21 m2ah2 m1ah2 vdd vdd pmos_rvt l=20n nfin=1
Npfah21 pmah2 m2ah2 vdd vdd pmos_rvt l=20n nfin=1
Npfah22 m1ah2 ckb pmah2 vdd pmos_rvt l=20n nfin=1
Nnfah22 m1ah2 ckd nmah2 vss nmos_rvt l=20n nfin=1
Nnfah21 nmah2 m2ah2 vss vss nmos_rvt l=20n nfin=1
Nntah22 m2ah2 ckd s1ah2 vss nmos_rvt l=20n nfin=1
Nptah22 m2ah2 ckb s1ah2 vdd pmos_rvt l=20n nfin=1
Nniah22 sh2 s1ah2 vss vss nmos_rvt l=20n nfin=1
Npiah22 sh2 s1ah2 vdd vdd pmos_rvt l=20n nfin=1
Npfah23 psah2 sh2 vdd vdd pmos_rvt l=20n nfin=1
Npfah24 s1ah2 ckd psah2 vdd pmos_rvt l=20n nfin=1
Nnfah24 s1ah2 ckb nsah2 vss nmos_rvt l=20n nfin=1
Nnfah23 nsah2 sh2 vss vss nmos_rvt l=20n nfin=1
Cwah21 m1ah2 vss {wire_ff*1f*cap_scale}
Cwah22 m2ah2 vss {wire_ff*1f*cap_scale}
Cwah23 s1ah2 vss {wire_ff*1f*cap_scale}
Cwah24 sh2 vss {wire_ff*1f*cap_scale}
Csah21 pmah2 vss {wire_ff*1f*cap_scale}
Csah22 nmah2 vss {wire_ff*1f*cap_scale}
Csah23 psah2 vss {wire_ff*1f*cap_scale}
Csah24 nsah2 vss {wire_ff*1f*cap_scale}

* flop ah1: h1 to sh1, minimum devices throughout
Nntah11 h1 ckb m1ah1 vss nmos_rvt l=20n nfin=1
Nptah11 h1 ckd m1ah1 vdd pmos_rvt l=20n nfin=1
Nniah11 m2ah1 m1ah1 vss vss nmos_rvt l=20n nfin=1
Npiah11 m2ah1 m1ah1 vdd vdd pmos_rvt l=20n nfin=1
Npfah11 pmah1 m2ah1 vdd vdd pmos_rvt l=20n nfin=1
Npfah12 m1ah1 ckb pmah1 vdd pmos_rvt l=20n nfin=1
Nnfah12 m1ah1 ckd nmah1 vss nmos_rvt l=20n nfin=1
Nnfah11 nmah1 m2ah1 vss vss nmos_rvt l=20n nfin=1
Nntah12 m2ah1 ckd s1ah1 vss nmos_rvt l=20n nfin=1
Nptah12 m2ah1 ckb s1ah1 vdd pmos_rvt l=20n nfin=1
Nniah12 sh1 s1ah1 vss vss nmos_rvt l=20n nfin=1
Npiah12 sh1 s1ah1 vdd vdd pmos_rvt l=20n nfin=1
Npfah13 psah1 sh1 vdd vdd pmos_rvt l=20n nfin=1
Npfah14 s1ah1 ckd psah1 vdd pmos_rvt l=20n nfin=1
Nnfah14 s1ah1 ckb nsah1 vss nmos_rvt l=20n nfin=1
Nnfah13 nsah1 sh1 vss vss nmos_rvt l=20n nfin=1
Cwah11 m1ah1 vss {wire_ff*1f*cap_scale}
Cwah12 m2ah1 vss {wire_ff*1f*cap_scale}
Cwah13 s1ah1 vss {wire_ff*1f*cap_scale}
Cwah14 sh1 vss {wire_ff*1f*cap_scale}
Csah11 pmah1 vss {wire_ff*1f*cap_scale}
Csah12 nmah1 vss {wire_ff*1f*cap_scale}
Csah13 psah1 vss {wire_ff*1f*cap_scale}
Csah14 nsah1 vss {wire_ff*1f*cap_scale}

* flop ah0: h0 to sh0, minimum devices throughout
Nntah01 h0 ckb m1ah0 vss nmos_rvt l=20n nfin=1
Nptah01 h0 ckd m1ah0 vdd pmos_rvt l=20n nfin=1
Nniah01 m2ah0 m1ah0 vss vss nmos_rvt l=20n nfin=1
Npiah01 m2ah0 m1ah0 vdd vdd pmos_rvt l=20n nfin=1
Npfah01 pmah0 m2ah0 vdd vdd pmos_rvt l=20n nfin=1
Npfah02 m1ah0 ckb pmah0 vdd pmos_rvt l=20n nfin=1
Nnfah02 m1ah0 ckd nmah0 vss nmos_rvt l=20n nfin=1
Nnfah01 nmah0 m2ah0 vss vss nmos_rvt l=20n nfin=1
Nntah02 m2ah0 ckd s1ah0 vss nmos_rvt l=20n nfin=1
Nptah02 m2ah0 ckb s1ah0 vdd pmos_rvt l=20n nfin=1
Nniah02 sh0 s1ah0 vss vss nmos_rvt l=20n nfin=1
Npiah02 sh0 s1ah0 vdd vdd pmos_rvt l=20n nfin=1
Npfah03 psah0 sh0 vdd vdd pmos_rvt l=20n nfin=1
Npfah04 s1ah0 ckd psah0 vdd pmos_rvt l=20n nfin=1
Nnfah04 s1ah0 ckb nsah0 vss nmos_rvt l=20n nfin=1
Nnfah03 nsah0 sh0 vss vss nmos_rvt l=20n nfin=1
Cwah01 m1ah0 vss {wire_ff*1f*cap_scale}
Cwah02 m2ah0 vss {wire_ff*1f*cap_scale}
Cwah03 s1ah0 vss {wire_ff*1f*cap_scale}
Cwah04 sh0 vss {wire_ff*1f*cap_scale}
Csah01 pmah0 vss {wire_ff*1f*cap_scale}
Csah02 nmah0 vss {wire_ff*1f*cap_scale}
Csah03 psah0 vss {wire_ff*1f*cap_scale}
Csah04 nsah0 vss {wire_ff*1f*cap_scale}

* flop ag2: g2 to sg2, minimum devices throughout
Nntag21 g2 ckb m1ag2 vss nmos_rvt l=20n nfin=1
Nptag21 g2 ckd m1ag2 vdd pmos_rvt l=20n nfin=1
Nniag21 m2ag2 m1ag2 vss vss nmos_rvt l=20n nfin=1
Npiag21 m2ag2 m1ag2 vdd vdd pmos_rvt l=20n nfin=1
Npfag21 pmag2 m2ag2 vdd vdd pmos_rvt l=20n nfin=1
Npfag22 m1ag2 ckb pmag2 vdd pmos_rvt l=20n nfin=1
Nnfag22 m1ag2 ckd nmag2 vss nmos_rvt l=20n nfin=1
Nnfag21 nmag2 m2ag2 vss vss nmos_rvt l=20n nfin=1
Nntag22 m2ag2 ckd s1ag2 vss nmos_rvt l=20n nfin=1
Nptag22 m2ag2 ckb s1ag2 vdd pmos_rvt l=20n nfin=1
Nniag22 sg2 s1ag2 vss vss nmos_rvt l=20n nfin=1
Npiag22 sg2 s1ag2 vdd vdd pmos_rvt l=20n nfin=1
Npfag23 psag2 sg2 vdd vdd pmos_rvt l=20n nfin=1
Npfag24 s1ag2 ckd psag2 vdd pmos_rvt l=20n nfin=1
Nnfag24 s1ag2 ckb nsag2 vss nmos_rvt l=20n nfin=1
Nnfag23 nsag2 sg2 vss vss nmos_rvt l=20n nfin=1
Cwag21 m1ag2 vss {wire_ff*1f*cap_scale}
Cwag22 m2ag2 vss {wire_ff*1f*cap_scale}
Cwag23 s1ag2 vss {wire_ff*1f*cap_scale}
Cwag24 sg2 vss {wire_ff*1f*cap_scale}
Csag21 pmag2 vss {wire_ff*1f*cap_scale}
Csag22 nmag2 vss {wire_ff*1f*cap_scale}
Csag23 psag2 vss {wire_ff*1f*cap_scale}
Csag24 nsag2 vss {wire_ff*1f*cap_scale}

* flop ag1: g1 to sg1, minimum devices throughout
Nntag11 g1 ckb m1ag1 vss nmos_rvt l=20n nfin=1
Nptag11 g1 ckd m1ag1 vdd pmos_rvt l=20n nfin=1
Nniag11 m2ag1 m1ag1 vss vss nmos_rvt l=20n nfin=1
Npiag11 m2ag1 m1ag1 vdd vdd pmos_rvt l=20n nfin=1
Npfag11 pmag1 m2ag1 vdd vdd pmos_rvt l=20n nfin=1
Npfag12 m1ag1 ckb pmag1 vdd pmos_rvt l=20n nfin=1
Nnfag12 m1ag1 ckd nmag1 vss nmos_rvt l=20n nfin=1
Nnfag11 nmag1 m2ag1 vss vss nmos_rvt l=20n nfin=1
Nntag12 m2ag1 ckd s1ag1 vss nmos_rvt l=20n nfin=1
Nptag12 m2ag1 ckb s1ag1 vdd pmos_rvt l=20n nfin=1
Nniag12 sg1 s1ag1 vss vss nmos_rvt l=20n nfin=1
Npiag12 sg1 s1ag1 vdd vdd pmos_rvt l=20n nfin=1
Npfag13 psag1 sg1 vdd vdd pmos_rvt l=20n nfin=1
Npfag14 s1ag1 ckd psag1 vdd pmos_rvt l=20n nfin=1
Nnfag14 s1ag1 ckb nsag1 vss nmos_rvt l=20n nfin=1
Nnfag13 nsag1 sg1 vss vss nmos_rvt l=20n nfin=1
Cwag11 m1ag1 vss {wire_ff*1f*cap_scale}
Cwag12 m2ag1 vss {wire_ff*1f*cap_scale}
Cwag13 s1ag1 vss {wire_ff*1f*cap_scale}
Cwag14 sg1 vss {wire_ff*1f*cap_scale}
Csag11 pmag1 vss {wire_ff*1f*cap_scale}
Csag12 nmag1 vss {wire_ff*1f*cap_scale}
Csag13 psag1 vss {wire_ff*1f*cap_scale}
Csag14 nsag1 vss {wire_ff*1f*cap_scale}

* flop ag0: g0 to sg0, minimum devices throughout
Nntag01 g0 ckb m1ag0 vss nmos_rvt l=20n nfin=1
Nptag01 g0 ckd m1ag0 vdd pmos_rvt l=20n nfin=1
Nniag01 m2ag0 m1ag0 vss vss nmos_rvt l=20n nfin=1
Npiag01 m2ag0 m1ag0 vdd vdd pmos_rvt l=20n nfin=1
Npfag01 pmag0 m2ag0 vdd vdd pmos_rvt l=20n nfin=1
Npfag02 m1ag0 ckb pmag0 vdd pmos_rvt l=20n nfin=1
Nnfag02 m1ag0 ckd nmag0 vss nmos_rvt l=20n nfin=1
Nnfag01 nmag0 m2ag0 vss vss nmos_rvt l=20n nfin=1
Nntag02 m2ag0 ckd s1ag0 vss nmos_rvt l=20n nfin=1
Nptag02 m2ag0 ckb s1ag0 vdd pmos_rvt l=20n nfin=1
Nniag02 sg0 s1ag0 vss vss nmos_rvt l=20n nfin=1
Npiag02 sg0 s1ag0 vdd vdd pmos_rvt l=20n nfin=1
Npfag03 psag0 sg0 vdd vdd pmos_rvt l=20n nfin=1
Npfag04 s1ag0 ckd psag0 vdd pmos_rvt l=20n nfin=1
Nnfag04 s1ag0 ckb nsag0 vss nmos_rvt l=20n nfin=1
Nnfag03 nsag0 sg0 vss vss nmos_rvt l=20n nfin=1
Cwag01 m1ag0 vss {wire_ff*1f*cap_scale}
Cwag02 m2ag0 vss {wire_ff*1f*cap_scale}
Cwag03 s1ag0 vss {wire_ff*1f*cap_scale}
Cwag04 sg0 vss {wire_ff*1f*cap_scale}
Csag01 pmag0 vss {wire_ff*1f*cap_scale}
Csag02 nmag0 vss {wire_ff*1f*cap_scale}
Csag03 psag0 vss {wire_ff*1f*cap_scale}
Csag04 nsag0 vss {wire_ff*1f*cap_scale}

* flop aj1: j1 to sj1, minimum devices throughout
Nntaj11 j1 ckb m1aj1 vss nmos_rvt l=20n nfin=1
Nptaj11 j1 ckd m1aj1 vdd pmos_rvt l=20n nfin=1
Nniaj11 m2aj1 m1aj1 vss vss nmos_rvt l=20n nfin=1
Npiaj11 m2aj1 m1aj1 vdd vdd pmos_rvt l=20n nfin=1
Npfaj11 pmaj1 m2aj1 vdd vdd pmos_rvt l=20n nfin=1
Npfaj12 m1aj1 ckb pmaj1 vdd pmos_rvt l=20n nfin=1
Nnfaj12 m1aj1 ckd nmaj1 vss nmos_rvt l=20n nfin=1
Nnfaj11 nmaj1 m2aj1 vss vss nmos_rvt l=20n nfin=1
Nntaj12 m2aj1 ckd s1aj1 vss nmos_rvt l=20n nfin=1
Nptaj12 m2aj1 ckb s1aj1 vdd pmos_rvt l=20n nfin=1
Nniaj12 sj1 s1aj1 vss vss nmos_rvt l=20n nfin=1
Npiaj12 sj1 s1aj1 vdd vdd pmos_rvt l=20n nfin=1
Npfaj13 psaj1 sj1 vdd vdd pmos_rvt l=20n nfin=1
Npfaj14 s1aj1 ckd psaj1 vdd pmos_rvt l=20n nfin=1
Nnfaj14 s1aj1 ckb nsaj1 vss nmos_rvt l=20n nfin=1
Nnfaj13 nsaj1 sj1 vss vss nmos_rvt l=20n nfin=1
Cwaj11 m1aj1 vss {wire_ff*1f*cap_scale}
Cwaj12 m2aj1 vss {wire_ff*1f*cap_scale}
Cwaj13 s1aj1 vss {wire_ff*1f*cap_scale}
Cwaj14 sj1 vss {wire_ff*1f*cap_scale}
Csaj11 pmaj1 vss {wire_ff*1f*cap_scale}
Csaj12 nmaj1 vss {wire_ff*1f*cap_scale}
Csaj13 psaj1 vss {wire_ff*1f*cap_scale}
Csaj14 nsaj1 vss {wire_ff*1f*cap_scale}

* flop aj0: j0 to sj0, minimum devices throughout
Nntaj01 j0 ckb m1aj0 vss nmos_rvt l=20n nfin=1
Nptaj01 j0 ckd m1aj0 vdd pmos_rvt l=20n nfin=1
Nniaj01 m2aj0 m1aj0 vss vss nmos_rvt l=20n nfin=1
Npiaj01 m2aj0 m1aj0 vdd vdd pmos_rvt l=20n nfin=1
Npfaj01 pmaj0 m2aj0 vdd vdd pmos_rvt l=20n nfin=1
Npfaj02 m1aj0 ckb pmaj0 vdd pmos_rvt l=20n nfin=1
Nnfaj02 m1aj0 ckd nmaj0 vss nmos_rvt l=20n nfin=1
Nnfaj01 nmaj0 m2aj0 vss vss nmos_rvt l=20n nfin=1
Nntaj02 m2aj0 ckd s1aj0 vss nmos_rvt l=20n nfin=1
Nptaj02 m2aj0 ckb s1aj0 vdd pmos_rvt l=20n nfin=1
Nniaj02 sj0 s1aj0 vss vss nmos_rvt l=20n nfin=1
Npiaj02 sj0 s1aj0 vdd vdd pmos_rvt l=20n nfin=1
Npfaj03 psaj0 sj0 vdd vdd pmos_rvt l=20n nfin=1
Npfaj04 s1aj0 ckd psaj0 vdd pmos_rvt l=20n nfin=1
Nnfaj04 s1aj0 ckb nsaj0 vss nmos_rvt l=20n nfin=1
Nnfaj03 nsaj0 sj0 vss vss nmos_rvt l=20n nfin=1
Cwaj01 m1aj0 vss {wire_ff*1f*cap_scale}
Cwaj02 m2aj0 vss {wire_ff*1f*cap_scale}
Cwaj03 s1aj0 vss {wire_ff*1f*cap_scale}
Cwaj04 sj0 vss {wire_ff*1f*cap_scale}
Csaj01 pmaj0 vss {wire_ff*1f*cap_scale}
Csaj02 nmaj0 vss {wire_ff*1f*cap_scale}
Csaj03 psaj0 vss {wire_ff*1f*cap_scale}
Csaj04 nsaj0 vss {wire_ff*1f*cap_scale}

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* flop bh2: sh2 to ch2, minimum devices throughout
Nntbh21 sh2 ckb m1bh2 vss nmos_rvt l=20n nfin=1
Nptbh21 sh2 ckd m1bh2 vdd pmos_rvt l=20n nfin=1
Nnibh21 m2bh2 m1bh2 vss vss nmos_rvt l=20n nfin=1
Npibh21 m2bh2 m1bh2 vdd vdd pmos_rvt l=20n nfin=1
Npfbh21 pmbh2 m2bh2 vdd vdd pmos_rvt l=20n nfin=1
Npfbh22 m1bh2 ckb pmbh2 vdd pmos_rvt l=20n nfin=1
Nnfbh22 m1bh2 ckd nmbh2 vss nmos_rvt l=20n nfin=1
Nnfbh21 nmbh2 m2bh2 vss vss nmos_rvt l=20n nfin=1
Nntbh22 m2bh2 ckd s1bh2 vss nmos_rvt l=20n nfin=1
Nptbh22 m2bh2 ckb s1bh2 vdd pmos_rvt l=20n nfin=1
Nnibh22 ch2 s1bh2 vss vss nmos_rvt l=20n nfin=1
Npibh22 ch2 s1bh2 vdd vdd pmos_rvt l=20n nfin=1
Npfbh23 psbh2 ch2 vdd vdd pmos_rvt l=20n nfin=1
Npfbh24 s1bh2 ckd psbh2 vdd pmos_rvt l=20n nfin=1
Nnfbh24 s1bh2 ckb nsbh2 vss nmos_rvt l=20n nfin=1
Nnfbh23 nsbh2 ch2 vss vss nmos_rvt l=20n nfin=1
Cwbh21 m1bh2 vss {wire_ff*1f*cap_scale}
Cwbh22 m2bh2 vss {wire_ff*1f*cap_scale}
Cwbh23 s1bh2 vss {wire_ff*1f*cap_scale}
Cwbh24 ch2 vss {wire_ff*1f*cap_scale}
Csbh21 pmbh2 vss {wire_ff*1f*cap_scale}
Csbh22 nmbh2 vss {wire_ff*1f*cap_scale}
Csbh23 psbh2 vss {wire_ff*1f*cap_scale}
Csbh24 nsbh2 vss {wire_ff*1f*cap_scale}

* flop bh1: sh1 to ch1, minimum devices throughout
Nntbh11 sh1 ckb m1bh1 vss nmos_rvt l=20n nfin=1
Nptbh11 sh1 ckd m1bh1 vdd pmos_rvt l=20n nfin=1
Nnibh11 m2bh1 m1bh1 vss vss nmos_rvt l=20n nfin=1
Npibh11 m2bh1 m1bh1 vdd vdd pmos_rvt l=20n nfin=1
Npfbh11 pmbh1 m2bh1 vdd vdd pmos_rvt l=20n nfin=1
Npfbh12 m1bh1 ckb pmbh1 vdd pmos_rvt l=20n nfin=1
Nnfbh12 m1bh1 ckd nmbh1 vss nmos_rvt l=20n nfin=1
Nnfbh11 nmbh1 m2bh1 vss vss nmos_rvt l=20n nfin=1
Nntbh12 m2bh1 ckd s1bh1 vss nmos_rvt l=20n nfin=1
Nptbh12 m2bh1 ckb s1bh1 vdd pmos_rvt l=20n nfin=1
Nnibh12 ch1 s1bh1 vss vss nmos_rvt l=20n nfin=1
Npibh12 ch1 s1bh1 vdd vdd pmos_rvt l=20n nfin=1
Npfbh13 psbh1 ch1 vdd vdd pmos_rvt l=20n nfin=1
Npfbh14 s1bh1 ckd psbh1 vdd pmos_rvt l=20n nfin=1
Nnfbh14 s1bh1 ckb nsbh1 vss nmos_rvt l=20n nfin=1
Nnfbh13 nsbh1 ch1 vss vss nmos_rvt l=20n nfin=1
Cwbh11 m1bh1 vss {wire_ff*1f*cap_scale}
Cwbh12 m2bh1 vss {wire_ff*1f*cap_scale}
Cwbh13 s1bh1 vss {wire_ff*1f*cap_scale}
Cwbh14 ch1 vss {wire_ff*1f*cap_scale}
Csbh11 pmbh1 vss {wire_ff*1f*cap_scale}
Csbh12 nmbh1 vss {wire_ff*1f*cap_scale}
Csbh13 psbh1 vss {wire_ff*1f*cap_scale}
Csbh14 nsbh1 vss {wire_ff*1f*cap_scale}

* flop bh0: sh0 to ch0, minimum devices throughout
Nntbh01 sh0 ckb m1bh0 vss nmos_rvt l=20n nfin=1
Nptbh01 sh0 ckd m1bh0 vdd pmos_rvt l=20n nfin=1
Nnibh01 m2bh0 m1bh0 vss vss nmos_rvt l=20n nfin=1
Npibh01 m2bh0 m1bh0 vdd vdd pmos_rvt l=20n nfin=1
Npfbh01 pmbh0 m2bh0 vdd vdd pmos_rvt l=20n nfin=1
Npfbh02 m1bh0 ckb pmbh0 vdd pmos_rvt l=20n nfin=1
Nnfbh02 m1bh0 ckd nmbh0 vss nmos_rvt l=20n nfin=1
Nnfbh01 nmbh0 m2bh0 vss vss nmos_rvt l=20n nfin=1
Nntbh02 m2bh0 ckd s1bh0 vss nmos_rvt l=20n nfin=1
Nptbh02 m2bh0 ckb s1bh0 vdd pmos_rvt l=20n nfin=1
Nnibh02 ch0 s1bh0 vss vss nmos_rvt l=20n nfin=1
Npibh02 ch0 s1bh0 vdd vdd pmos_rvt l=20n nfin=1
Npfbh03 psbh0 ch0 vdd vdd pmos_rvt l=20n nfin=1
Npfbh04 s1bh0 ckd psbh0 vdd pmos_rvt l=20n nfin=1
Nnfbh04 s1bh0 ckb nsbh0 vss nmos_rvt l=20n nfin=1
Nnfbh03 nsbh0 ch0 vss vss nmos_rvt l=20n nfin=1
Cwbh01 m1bh0 vss {wire_ff*1f*cap_scale}
Cwbh02 m2bh0 vss {wire_ff*1f*cap_scale}
Cwbh03 s1bh0 vss {wire_ff*1f*cap_scale}
Cwbh04 ch0 vss {wire_ff*1f*cap_scale}
Csbh01 pmbh0 vss {wire_ff*1f*cap_scale}
Csbh02 nmbh0 vss {wire_ff*1f*cap_scale}
Csbh03 psbh0 vss {wire_ff*1f*cap_scale}
Csbh04 nsbh0 vss {wire_ff*1f*cap_scale}

* flop bg2: sg2 to cg2, minimum devices throughout
Nntbg21 sg2 ckb m1bg2 vss nmos_rvt l=20n nfin=1
Nptbg21 sg2 ckd m1bg2 vdd pmos_rvt l=20n nfin=1
Nnibg21 m2bg2 m1bg2 vss vss nmos_rvt l=20n nfin=1
Npibg21 m2bg2 m1bg2 vdd vdd pmos_rvt l=20n nfin=1
Npfbg21 pmbg2 m2bg2 vdd vdd pmos_rvt l=20n nfin=1
Npfbg22 m1bg2 ckb pmbg2 vdd pmos_rvt l=20n nfin=1
Nnfbg22 m1bg2 ckd nmbg2 vss nmos_rvt l=20n nfin=1
Nnfbg21 nmbg2 m2bg2 vss vss nmos_rvt l=20n nfin=1
Nntbg22 m2bg2 ckd s1bg2 vss nmos_rvt l=20n nfin=1
Nptbg22 m2bg2 ckb s1bg2 vdd pmos_rvt l=20n nfin=1
Nnibg22 cg2 s1bg2 vss vss nmos_rvt l=20n nfin=1
Npibg22 cg2 s1bg2 vdd vdd pmos_rvt l=20n nfin=1
Npfbg23 psbg2 cg2 vdd vdd pmos_rvt l=20n nfin=1
Npfbg24 s1bg2 ckd psbg2 vdd pmos_rvt l=20n nfin=1
Nnfbg24 s1bg2 ckb nsbg2 vss nmos_rvt l=20n nfin=1
Nnfbg23 nsbg2 cg2 vss vss nmos_rvt l=20n nfin=1
Cwbg21 m1bg2 vss {wire_ff*1f*cap_scale}
Cwbg22 m2bg2 vss {wire_ff*1f*cap_scale}
Cwbg23 s1bg2 vss {wire_ff*1f*cap_scale}
Cwbg24 cg2 vss {wire_ff*1f*cap_scale}
Csbg21 pmbg2 vss {wire_ff*1f*cap_scale}
Csbg22 nmbg2 vss {wire_ff*1f*cap_scale}
Csbg23 psbg2 vss {wire_ff*1f*cap_scale}
Csbg24 nsbg2 vss {wire_ff*1f*cap_scale}

* flop bg1: sg1 to cg1, minimum devices throughout
Nntbg11 sg1 ckb m1bg1 vss nmos_rvt l=20n nfin=1
Nptbg11 sg1 ckd m1bg1 vdd pmos_rvt l=20n nfin=1
Nnibg11 m2bg1 m1bg1 vss vss nmos_rvt l=20n nfin=1
Npibg11 m2bg1 m1bg1 vdd vdd pmos_rvt l=20n nfin=1
Npfbg11 pmbg1 m2bg1 vdd vdd pmos_rvt l=20n nfin=1
Npfbg12 m1bg1 ckb pmbg1 vdd pmos_rvt l=20n nfin=1
Nnfbg12 m1bg1 ckd nmbg1 vss nmos_rvt l=20n nfin=1
Nnfbg11 nmbg1 m2bg1 vss vss nmos_rvt l=20n nfin=1
Nntbg12 m2bg1 ckd s1bg1 vss nmos_rvt l=20n nfin=1
Nptbg12 m2bg1 ckb s1bg1 vdd pmos_rvt l=20n nfin=1
Nnibg12 cg1 s1bg1 vss vss nmos_rvt l=20n nfin=1
Npibg12 cg1 s1bg1 vdd vdd pmos_rvt l=20n nfin=1
Npfbg13 psbg1 cg1 vdd vdd pmos_rvt l=20n nfin=1
Npfbg14 s1bg1 ckd psbg1 vdd pmos_rvt l=20n nfin=1
Nnfbg14 s1bg1 ckb nsbg1 vss nmos_rvt l=20n nfin=1
Nnfbg13 nsbg1 cg1 vss vss nmos_rvt l=20n nfin=1
Cwbg11 m1bg1 vss {wire_ff*1f*cap_scale}
Cwbg12 m2bg1 vss {wire_ff*1f*cap_scale}
Cwbg13 s1bg1 vss {wire_ff*1f*cap_scale}
Cwbg14 cg1 vss {wire_ff*1f*cap_scale}
Csbg11 pmbg1 vss {wire_ff*1f*cap_scale}
Csbg12 nmbg1 vss {wire_ff*1f*cap_scale}
Csbg13 psbg1 vss {wire_ff*1f*cap_scale}
Csbg14 nsbg1 vss {wire_ff*1f*cap_scale}

* flop bg0: sg0 to cg0, minimum devices throughout
Nntbg01 sg0 ckb m1bg0 vss nmos_rvt l=20n nfin=1
Nptbg01 sg0 ckd m1bg0 vdd pmos_rvt l=20n nfin=1
Nnibg01 m2bg0 m1bg0 vss vss nmos_rvt l=20n nfin=1
Npibg01 m2bg0 m1bg0 vdd vdd pmos_rvt l=20n nfin=1
Npfbg01 pmbg0 m2bg0 vdd vdd pmos_rvt l=20n nfin=1
Npfbg02 m1bg0 ckb pmbg0 vdd pmos_rvt l=20n nfin=1
Nnfbg02 m1bg0 ckd nmbg0 vss nmos_rvt l=20n nfin=1
Nnfbg01 nmbg0 m2bg0 vss vss nmos_rvt l=20n nfin=1
Nntbg02 m2bg0 ckd s1bg0 vss nmos_rvt l=20n nfin=1
Nptbg02 m2bg0 ckb s1bg0 vdd pmos_rvt l=20n nfin=1
Nnibg02 cg0 s1bg0 vss vss nmos_rvt l=20n nfin=1
Npibg02 cg0 s1bg0 vdd vdd pmos_rvt l=20n nfin=1
Npfbg03 psbg0 cg0 vdd vdd pmos_rvt l=20n nfin=1
Npfbg04 s1bg0 ckd psbg0 vdd pmos_rvt l=20n nfin=1
Nnfbg04 s1bg0 ckb nsbg0 vss nmos_rvt l=20n nfin=1
Nnfbg03 nsbg0 cg0 vss vss nmos_rvt l=20n nfin=1
Cwbg01 m1bg0 vss {wire_ff*1f*cap_scale}
Cwbg02 m2bg0 vss {wire_ff*1f*cap_scale}
Cwbg03 s1bg0 vss {wire_ff*1f*cap_scale}
Cwbg04 cg0 vss {wire_ff*1f*cap_scale}
Csbg01 pmbg0 vss {wire_ff*1f*cap_scale}
Csbg02 nmbg0 vss {wire_ff*1f*cap_scale}
Csbg03 psbg0 vss {wire_ff*1f*cap_scale}
Csbg04 nsbg0 vss {wire_ff*1f*cap_scale}

* flop bj1: sj1 to cj1, minimum devices throughout
Nntbj11 sj1 ckb m1bj1 vss nmos_rvt l=20n nfin=1
Nptbj11 sj1 ckd m1bj1 vdd pmos_rvt l=20n nfin=1
Nnibj11 m2bj1 m1bj1 vss vss nmos_rvt l=20n nfin=1
Npibj11 m2bj1 m1bj1 vdd vdd pmos_rvt l=20n nfin=1
Npfbj11 pmbj1 m2bj1 vdd vdd pmos_rvt l=20n nfin=1
Npfbj12 m1bj1 ckb pmbj1 vdd pmos_rvt l=20n nfin=1
Nnfbj12 m1bj1 ckd nmbj1 vss nmos_rvt l=20n nfin=1
Nnfbj11 nmbj1 m2bj1 vss vss nmos_rvt l=20n nfin=1
Nntbj12 m2bj1 ckd s1bj1 vss nmos_rvt l=20n nfin=1
Nptbj12 m2bj1 ckb s1bj1 vdd pmos_rvt l=20n nfin=1
Nnibj12 cj1 s1bj1 vss vss nmos_rvt l=20n nfin=1
Npibj12 cj1 s1bj1 vdd vdd pmos_rvt l=20n nfin=1
Npfbj13 psbj1 cj1 vdd vdd pmos_rvt l=20n nfin=1
Npfbj14 s1bj1 ckd psbj1 vdd pmos_rvt l=20n nfin=1
Nnfbj14 s1bj1 ckb nsbj1 vss nmos_rvt l=20n nfin=1
Nnfbj13 nsbj1 cj1 vss vss nmos_rvt l=20n nfin=1
Cwbj11 m1bj1 vss {wire_ff*1f*cap_scale}
Cwbj12 m2bj1 vss {wire_ff*1f*cap_scale}
Cwbj13 s1bj1 vss {wire_ff*1f*cap_scale}
Cwbj14 cj1 vss {wire_ff*1f*cap_scale}
Csbj11 pmbj1 vss {wire_ff*1f*cap_scale}
Csbj12 nmbj1 vss {wire_ff*1f*cap_scale}
Csbj13 psbj1 vss {wire_ff*1f*cap_scale}
Csbj14 nsbj1 vss {wire_ff*1f*cap_scale}

* flop bj0: sj0 to cj0, minimum devices throughout
Nntbj01 sj0 ckb m1bj0 vss nmos_rvt l=20n nfin=1
Nptbj01 sj0 ckd m1bj0 vdd pmos_rvt l=20n nfin=1
Nnibj01 m2bj0 m1bj0 vss vss nmos_rvt l=20n nfin=1
Npibj01 m2bj0 m1bj0 vdd vdd pmos_rvt l=20n nfin=1
Npfbj01 pmbj0 m2bj0 vdd vdd pmos_rvt l=20n nfin=1
Npfbj02 m1bj0 ckb pmbj0 vdd pmos_rvt l=20n nfin=1
Nnfbj02 m1bj0 ckd nmbj0 vss nmos_rvt l=20n nfin=1
Nnfbj01 nmbj0 m2bj0 vss vss nmos_rvt l=20n nfin=1
Nntbj02 m2bj0 ckd s1bj0 vss nmos_rvt l=20n nfin=1
Nptbj02 m2bj0 ckb s1bj0 vdd pmos_rvt l=20n nfin=1
Nnibj02 cj0 s1bj0 vss vss nmos_rvt l=20n nfin=1
Npibj02 cj0 s1bj0 vdd vdd pmos_rvt l=20n nfin=1
Npfbj03 psbj0 cj0 vdd vdd pmos_rvt l=20n nfin=1
Npfbj04 s1bj0 ckd psbj0 vdd pmos_rvt l=20n nfin=1
Nnfbj04 s1bj0 ckb nsbj0 vss nmos_rvt l=20n nfin=1
Nnfbj03 nsbj0 cj0 vss vss nmos_rvt l=20n nfin=1
Cwbj01 m1bj0 vss {wire_ff*1f*cap_scale}
Cwbj02 m2bj0 vss {wire_ff*1f*cap_scale}
Cwbj03 s1bj0 vss {wire_ff*1f*cap_scale}
Cwbj04 cj0 vss {wire_ff*1f*cap_scale}
Csbj01 pmbj0 vss {wire_ff*1f*cap_scale}
Csbj02 nmbj0 vss {wire_ff*1f*cap_scale}
Csbj03 psbj0 vss {wire_ff*1f*cap_scale}
Csbj04 nsbj0 vss {wire_ff*1f*cap_scale}

.ends sync2
