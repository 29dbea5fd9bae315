Behavioural closed loop of the adaptive ring clock, logic through d_cosim
* -----------------------------------------------------------------------------
* loop_behav.sp  Behavioural ring loop, logic through d_cosim
* -----------------------------------------------------------------------------

* ---- Parameters -------------------------------------------------------------
* p0 is deposited into the phase accumulator at the restart, and 128 starts
* the ring half a prescaled cycle ahead. osc_phase is in degrees of a ring
* cycle and div_count is the initial prescaler count.
.param vdd=0.7 fref=250e6 tref={1/fref} tdref=1n tedge=40p
.param tmin={1/4.3e9} kc={(1/0.95e9-1/4.3e9)/255} kf=0.33p
.param target=768 coarse0=30 fine0=19 p0=128
.param kp_m=40 kp_s=6 ki_m=51 ki_s=14 span=12
.param osc_phase=0 div_count=0
.param tstop=5u tstep=20p hold=100
.csparam target={target} coarse0={coarse0} fine0={fine0} p0={p0}
.csparam kp_m={kp_m} kp_s={kp_s} ki_m={ki_m} ki_s={ki_s} span={span}
.csparam fref={fref} tref={tref} tdref={tdref} tstop={tstop} hold={hold}

.options method=trap num_threads=1

* ---- Reference and code bridges ---------------------------------------------
* 250 MHz reference and bridge
vref ref 0 pulse(0 {vdd} {tdref} {tedge} {tedge} {tref/2-tedge} {tref})
aref [ref] [dclk] refbr
.model refbr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* inverted logic codes to analog
acodes [cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23
+ fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7
+ fn6 fn5 fn4 fn3 fn2 fn1 fn0 lock]
+ [acn7 acn6 acn5 acn4 acn3 acn2 acn1 acn0
+ afn30 afn29 afn28 afn27 afn26 afn25 afn24 afn23
+ afn22 afn21 afn20 afn19 afn18 afn17 afn16 afn15
+ afn14 afn13 afn12 afn11 afn10 afn9 afn8 afn7
+ afn6 afn5 afn4 afn3 afn2 afn1 afn0 alock] dacm
.model dacm dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* code sums, undoing the inversion
bccode ccode 0 v = 1*(1-v(acn0)) + 2*(1-v(acn1)) + 4*(1-v(acn2)) + 8*(1-v(acn3)) +
+ 16*(1-v(acn4)) + 32*(1-v(acn5)) + 64*(1-v(acn6)) + 128*(1-v(acn7))
bfcode fcode 0 v = 31 - (
+ v(afn0) + v(afn1) + v(afn2) + v(afn3) + v(afn4) + v(afn5) + v(afn6) + v(afn7) +
+ v(afn8) + v(afn9) + v(afn10) + v(afn11) + v(afn12) + v(afn13) + v(afn14) + v(afn15) +
+ v(afn16) + v(afn17) + v(afn18) + v(afn19) + v(afn20) + v(afn21) + v(afn22) + v(afn23) +
+ v(afn24) + v(afn25) + v(afn26) + v(afn27) + v(afn28) + v(afn29) + v(afn30) )

* ---- Ring, prescaler and counter --------------------------------------------
* behavioural ring (GHz on fctl), prescaler
bfctl fctl 0 v = 1e-9/({tmin} + {kc}*v(ccode) + {kf}*v(fcode))
aosc fctl ring osc
.model osc d_osc cntl_array=[0 100] freq_array=[0 100e9] duty_cycle=0.5
+ init_phase={osc_phase} rise_delay=1p fall_delay=1p
adiv ring pclk div4
.model div4 d_fdiv div_factor=4 high_cycles=2 i_count={div_count}
+ rise_delay=1p fall_delay=1p

* 3-bit Gray counter on the prescaled clock
* Even parity of the count toggles g0. Odd parity toggles g1 when g0 is high
* and g2 when g0 is low.
apar [g0 g1 g2] par xorg
axn0 [g0 par] n0 xnorg
aand1 [par g0] t1 andg
axn1 [g1 t1] n1 xorg
aand2 [par g0b] t2 andg
axn2 [g2 t2] n2 xorg
ag0 n0 pclk NULL NULL g0 g0b dffm
ag1 n1 pclk NULL NULL g1 g1b dffm
ag2 n2 pclk NULL NULL g2 g2b dffm

* two-flop synchroniser on the reference
as10 g0 dclk NULL NULL s10 s10b dffm
as11 g1 dclk NULL NULL s11 s11b dffm
as12 g2 dclk NULL NULL s12 s12b dffm
as20 s10 dclk NULL NULL s20 s20b dffm
as21 s11 dclk NULL NULL s21 s21b dffm
as22 s12 dclk NULL NULL s22 s22b dffm

* gate and flop models
.model xorg d_xor rise_delay=1p fall_delay=1p
.model xnorg d_xnor rise_delay=1p fall_delay=1p
.model andg d_and rise_delay=1p fall_delay=1p
.model dffm d_dff clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0

* ---- Loop logic -------------------------------------------------------------
* The d_cosim model loads ../cosim/loop_cosim.vvp, so the deck must be run
* from build/behav.
actrl [dclk s22 s21 s20]
+ [cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ fn30 fn29 fn28 fn27 fn26 fn25 fn24 fn23
+ fn22 fn21 fn20 fn19 fn18 fn17 fn16 fn15
+ fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7
+ fn6 fn5 fn4 fn3 fn2 fn1 fn0 lock ldone] ctrl
.model ctrl d_cosim simulation="ivlng" delay=1p
+ sim_args=["../cosim/loop_cosim.vvp" "+presets+loop_presets.txt" "+log+loop_log.txt"]

* ---- Run and figures --------------------------------------------------------
.tran {tstep} {tstop}

* The presets reach the wrapper through loop_presets.txt, written below from
* the .param values, because {param} expressions are not substituted inside
* sim_args strings.
* lock_cycle is the log cycle index at which locked rose, and the hold window
* covers the next hold cycles. Cycles of the window past tstop count as
* unlocked, and fine_mean and freq_error_pct are averages over the window.
.control
set noaskquit
echo "target $&target" > loop_presets.txt
echo "coarse $&coarse0" >> loop_presets.txt
echo "fine $&fine0" >> loop_presets.txt
echo "p0 $&p0" >> loop_presets.txt
echo "kp_m $&kp_m" >> loop_presets.txt
echo "kp_s $&kp_s" >> loop_presets.txt
echo "ki_m $&ki_m" >> loop_presets.txt
echo "ki_s $&ki_s" >> loop_presets.txt
echo "span $&span" >> loop_presets.txt
save v(alock) v(ccode) v(fcode) v(fctl)
run
let lock_cycle = -1
let unlocked_cycles = hold
let fine_mean = -1
let freq_error_pct = 100
meas tran tlock when v(alock)=0.5 rise=1
if tlock > 0
  let lock_cycle = floor((tlock - tdref)/tref)
  let tw0 = tdref + (lock_cycle + 1)*tref + 0.2n
  let tw1 = tw0 + hold*tref
  if tw1 > tstop
    let tw1 = tstop
  end
  meas tran lockint integ v(alock) from=$&tw0 to=$&tw1
  meas tran fine_avg avg v(fcode) from=$&tw0 to=$&tw1
  meas tran fring avg v(fctl) from=$&tw0 to=$&tw1
  let unlocked_cycles = hold - floor(lockint/tref + 0.5)
  let fine_mean = fine_avg
  let freq_error_pct = 100*(fring/(target/256*4*fref*1e-9) - 1)
end
let final_coarse = v(ccode)[length(v(ccode)) - 1]
echo "unlocked_cycles = $&unlocked_cycles"
echo "lock_cycle = $&lock_cycle"
echo "final_coarse = $&final_coarse"
echo "fine_mean = $&fine_mean"
echo "freq_error_pct = $&freq_error_pct"
echo DONE
quit
.endc
.end
