* comparator_block: trip points, hysteresis, delay and shaped-pulse firing
* =============================================================================
* comparator_block.spice    block testbench of the comparator
* =============================================================================

* ---- corner settings
* The bias block's current follows the corner (0.4x slow, 3x fast), and so
* does the shaper's peaking time. Both are keyed on the corner's supply.
.param ibias_nom   = 5u
.param bias_scale  = {vdd < 3.0 ? 0.4 : (vdd > 3.45 ? 3 : 1)}
.param tpeak       = {vdd < 3.0 ? 1.2u : (vdd > 3.45 ? 0.44u : 0.75u)}
.param vref        = 0.9
.param vth_low     = 1.0
.param vth_top     = {vdd - 0.4}
.param vth_pulse   = 1.2
.param amp_above   = {vth_pulse + 7m - vref}
.param amp_below   = {vth_pulse - 7m - vref}
.param sweep_span  = 20m
.param sweep_start = 10u
.param sweep_ramp  = 100u
.param pulse_start = 10u
.param step_time   = 10u

.option method=gear reltol=1e-4

Vhalf half 0 {vdd/2}

* ---- trip points at 1.0 V
Vdd1 vdd1 0 {vdd}
Ib1  vdd1 ibias1 {ibias_nom*bias_scale}
Vth1 th1_src 0 {vth_low}
Rth1 th1_src inn1 1k
Vin1 in1_src 0 PWL(0 {vth_low-sweep_span} {sweep_start} {vth_low-sweep_span}
+ {sweep_start+sweep_ramp} {vth_low+sweep_span} {sweep_start+2*sweep_ramp} {vth_low-sweep_span})
Rin1 in1_src inp1 1k
X1 inp1 inn1 out1 ibias1 vdd1 0 comparator
Cl1 out1 0 50f

* ---- trip points at VDD - 0.4 V
Vdd2 vdd2 0 {vdd}
Ib2  vdd2 ibias2 {ibias_nom*bias_scale}
Vth2 th2_src 0 {vth_top}
Rth2 th2_src inn2 1k
Vin2 in2_src 0 PWL(0 {vth_top-sweep_span} {sweep_start} {vth_top-sweep_span}
+ {sweep_start+sweep_ramp} {vth_top+sweep_span} {sweep_start+2*sweep_ramp} {vth_top-sweep_span})
Rin2 in2_src inp2 1k
X2 inp2 inn2 out2 ibias2 vdd2 0 comparator
Cl2 out2 0 50f

* ---- 50 mV overdrive step
Vdd3 vdd3 0 {vdd}
Ib3  vdd3 ibias3 {ibias_nom*bias_scale}
Vth3 th3_src 0 {vth_pulse}
Rth3 th3_src inn3 1k
Vin3 in3_src 0 PWL(0 {vth_pulse-50m} {step_time} {vth_pulse-50m} {step_time+10n} {vth_pulse+50m})
Rin3 in3_src inp3 1k
X3 inp3 inn3 out3 ibias3 vdd3 0 comparator
Cl3 out3 0 50f

* ---- shaped pulse 7 mV above the threshold
Vpulse_above pulse_above_src 0 PWL(
+ 0 {vref}  {pulse_start+tpeak*0} {vref+amp_above*0.000000}  {pulse_start+tpeak*0.05} {vref+amp_above*0.129285}
+ {pulse_start+tpeak*0.1} {vref+amp_above*0.245960}  {pulse_start+tpeak*0.15} {vref+amp_above*0.350947}  {pulse_start+tpeak*0.2} {vref+amp_above*0.445108}
+ {pulse_start+tpeak*0.25} {vref+amp_above*0.529250}  {pulse_start+tpeak*0.3} {vref+amp_above*0.604126}  {pulse_start+tpeak*0.35} {vref+amp_above*0.670439}
+ {pulse_start+tpeak*0.4} {vref+amp_above*0.728848}  {pulse_start+tpeak*0.45} {vref+amp_above*0.779964}  {pulse_start+tpeak*0.5} {vref+amp_above*0.824361}
+ {pulse_start+tpeak*0.55} {vref+amp_above*0.862572}  {pulse_start+tpeak*0.6} {vref+amp_above*0.895095}  {pulse_start+tpeak*0.625} {vref+amp_above*0.909370}
+ {pulse_start+tpeak*0.65} {vref+amp_above*0.922394}  {pulse_start+tpeak*0.675} {vref+amp_above*0.934221}  {pulse_start+tpeak*0.7} {vref+amp_above*0.944901}
+ {pulse_start+tpeak*0.725} {vref+amp_above*0.954485}  {pulse_start+tpeak*0.75} {vref+amp_above*0.963019}  {pulse_start+tpeak*0.775} {vref+amp_above*0.970550}
+ {pulse_start+tpeak*0.8} {vref+amp_above*0.977122}  {pulse_start+tpeak*0.825} {vref+amp_above*0.982778}  {pulse_start+tpeak*0.85} {vref+amp_above*0.987559}
+ {pulse_start+tpeak*0.875} {vref+amp_above*0.991505}  {pulse_start+tpeak*0.9} {vref+amp_above*0.994654}  {pulse_start+tpeak*0.925} {vref+amp_above*0.997043}
+ {pulse_start+tpeak*0.95} {vref+amp_above*0.998708}  {pulse_start+tpeak*0.975} {vref+amp_above*0.999682}  {pulse_start+tpeak*1} {vref+amp_above*1.000000}
+ {pulse_start+tpeak*1.025} {vref+amp_above*0.999693}  {pulse_start+tpeak*1.05} {vref+amp_above*0.998791}  {pulse_start+tpeak*1.075} {vref+amp_above*0.997324}
+ {pulse_start+tpeak*1.1} {vref+amp_above*0.995321}  {pulse_start+tpeak*1.125} {vref+amp_above*0.992809}  {pulse_start+tpeak*1.15} {vref+amp_above*0.989814}
+ {pulse_start+tpeak*1.175} {vref+amp_above*0.986362}  {pulse_start+tpeak*1.2} {vref+amp_above*0.982477}  {pulse_start+tpeak*1.225} {vref+amp_above*0.978182}
+ {pulse_start+tpeak*1.25} {vref+amp_above*0.973501}  {pulse_start+tpeak*1.275} {vref+amp_above*0.968454}  {pulse_start+tpeak*1.3} {vref+amp_above*0.963064}
+ {pulse_start+tpeak*1.325} {vref+amp_above*0.957349}  {pulse_start+tpeak*1.35} {vref+amp_above*0.951329}  {pulse_start+tpeak*1.375} {vref+amp_above*0.945023}
+ {pulse_start+tpeak*1.4} {vref+amp_above*0.938448}  {pulse_start+tpeak*1.45} {vref+amp_above*0.924561}  {pulse_start+tpeak*1.5} {vref+amp_above*0.909796}
+ {pulse_start+tpeak*1.55} {vref+amp_above*0.894272}  {pulse_start+tpeak*1.6} {vref+amp_above*0.878099}  {pulse_start+tpeak*1.65} {vref+amp_above*0.861376}
+ {pulse_start+tpeak*1.7} {vref+amp_above*0.844195}  {pulse_start+tpeak*1.75} {vref+amp_above*0.826641}  {pulse_start+tpeak*1.8} {vref+amp_above*0.808792}
+ {pulse_start+tpeak*1.85} {vref+amp_above*0.790718}  {pulse_start+tpeak*1.9} {vref+amp_above*0.772482}  {pulse_start+tpeak*1.95} {vref+amp_above*0.754145}
+ {pulse_start+tpeak*2} {vref+amp_above*0.735759}  {pulse_start+tpeak*2.2} {vref+amp_above*0.662627}  {pulse_start+tpeak*2.4} {vref+amp_above*0.591833}
+ {pulse_start+tpeak*2.6} {vref+amp_above*0.524931}  {pulse_start+tpeak*2.8} {vref+amp_above*0.462837}  {pulse_start+tpeak*3} {vref+amp_above*0.406006}
+ {pulse_start+tpeak*3.2} {vref+amp_above*0.354570}  {pulse_start+tpeak*3.4} {vref+amp_above*0.308441}  {pulse_start+tpeak*3.6} {vref+amp_above*0.267385}
+ {pulse_start+tpeak*3.8} {vref+amp_above*0.231078}  {pulse_start+tpeak*4} {vref+amp_above*0.199148}  {pulse_start+tpeak*4.2} {vref+amp_above*0.171201}
+ {pulse_start+tpeak*4.4} {vref+amp_above*0.146842}  {pulse_start+tpeak*4.6} {vref+amp_above*0.125689}  {pulse_start+tpeak*4.8} {vref+amp_above*0.107380}
+ {pulse_start+tpeak*5} {vref+amp_above*0.091578}  {pulse_start+tpeak*5.2} {vref+amp_above*0.077977}  {pulse_start+tpeak*5.4} {vref+amp_above*0.066298}
+ {pulse_start+tpeak*5.6} {vref+amp_above*0.056290}  {pulse_start+tpeak*5.8} {vref+amp_above*0.047733}  {pulse_start+tpeak*6} {vref+amp_above*0.040428}
+ {pulse_start+tpeak*6.2} {vref+amp_above*0.034203}  {pulse_start+tpeak*6.4} {vref+amp_above*0.028906}  {pulse_start+tpeak*6.6} {vref+amp_above*0.024406}
+ {pulse_start+tpeak*6.8} {vref+amp_above*0.020587}  {pulse_start+tpeak*7} {vref+amp_above*0.017351}  {pulse_start+tpeak*7.2} {vref+amp_above*0.014612}
+ {pulse_start+tpeak*7.4} {vref+amp_above*0.012296}  {pulse_start+tpeak*7.6} {vref+amp_above*0.010339}  {pulse_start+tpeak*7.8} {vref+amp_above*0.008687}
+ {pulse_start+tpeak*8} {vref+amp_above*0.007295}  {pulse_start+tpeak*8.2} {vref+amp_above*0.006122}  {pulse_start+tpeak*8.4} {vref+amp_above*0.005135}
+ {pulse_start+tpeak*8.6} {vref+amp_above*0.004304}  {pulse_start+tpeak*8.8} {vref+amp_above*0.003606}  {pulse_start+tpeak*9} {vref+amp_above*0.003019}
+ {pulse_start+tpeak*9.2} {vref+amp_above*0.002527}  {pulse_start+tpeak*9.4} {vref+amp_above*0.002114}  {pulse_start+tpeak*9.6} {vref+amp_above*0.001767}
+ {pulse_start+tpeak*9.8} {vref+amp_above*0.001477}  {pulse_start+tpeak*10} {vref+amp_above*0.001234}
+ )
Vdd4 vdd4 0 {vdd}
Ib4  vdd4 ibias4 {ibias_nom*bias_scale}
Vth4 th4_src 0 {vth_pulse}
Rth4 th4_src inn4 1k
Rin4 pulse_above_src inp4 1k
X4 inp4 inn4 out4 ibias4 vdd4 0 comparator
Cl4 out4 0 50f

* ---- shaped pulse 7 mV below the threshold
Vpulse_below pulse_below_src 0 PWL(
+ 0 {vref}  {pulse_start+tpeak*0} {vref+amp_below*0.000000}  {pulse_start+tpeak*0.05} {vref+amp_below*0.129285}
+ {pulse_start+tpeak*0.1} {vref+amp_below*0.245960}  {pulse_start+tpeak*0.15} {vref+amp_below*0.350947}  {pulse_start+tpeak*0.2} {vref+amp_below*0.445108}
+ {pulse_start+tpeak*0.25} {vref+amp_below*0.529250}  {pulse_start+tpeak*0.3} {vref+amp_below*0.604126}  {pulse_start+tpeak*0.35} {vref+amp_below*0.670439}
+ {pulse_start+tpeak*0.4} {vref+amp_below*0.728848}  {pulse_start+tpeak*0.45} {vref+amp_below*0.779964}  {pulse_start+tpeak*0.5} {vref+amp_below*0.824361}
+ {pulse_start+tpeak*0.55} {vref+amp_below*0.862572}  {pulse_start+tpeak*0.6} {vref+amp_below*0.895095}  {pulse_start+tpeak*0.625} {vref+amp_below*0.909370}
+ {pulse_start+tpeak*0.65} {vref+amp_below*0.922394}  {pulse_start+tpeak*0.675} {vref+amp_below*0.934221}  {pulse_start+tpeak*0.7} {vref+amp_below*0.944901}
+ {pulse_start+tpeak*0.725} {vref+amp_below*0.954485}  {pulse_start+tpeak*0.75} {vref+amp_below*0.963019}  {pulse_start+tpeak*0.775} {vref+amp_below*0.970550}
+ {pulse_start+tpeak*0.8} {vref+amp_below*0.977122}  {pulse_start+tpeak*0.825} {vref+amp_below*0.982778}  {pulse_start+tpeak*0.85} {vref+amp_below*0.987559}
+ {pulse_start+tpeak*0.875} {vref+amp_below*0.991505}  {pulse_start+tpeak*0.9} {vref+amp_below*0.994654}  {pulse_start+tpeak*0.925} {vref+amp_below*0.997043}
+ {pulse_start+tpeak*0.95} {vref+amp_below*0.998708}  {pulse_start+tpeak*0.975} {vref+amp_below*0.999682}  {pulse_start+tpeak*1} {vref+amp_below*1.000000}
+ {pulse_start+tpeak*1.025} {vref+amp_below*0.999693}  {pulse_start+tpeak*1.05} {vref+amp_below*0.998791}  {pulse_start+tpeak*1.075} {vref+amp_below*0.997324}
+ {pulse_start+tpeak*1.1} {vref+amp_below*0.995321}  {pulse_start+tpeak*1.125} {vref+amp_below*0.992809}  {pulse_start+tpeak*1.15} {vref+amp_below*0.989814}
+ {pulse_start+tpeak*1.175} {vref+amp_below*0.986362}  {pulse_start+tpeak*1.2} {vref+amp_below*0.982477}  {pulse_start+tpeak*1.225} {vref+amp_below*0.978182}
+ {pulse_start+tpeak*1.25} {vref+amp_below*0.973501}  {pulse_start+tpeak*1.275} {vref+amp_below*0.968454}  {pulse_start+tpeak*1.3} {vref+amp_below*0.963064}
+ {pulse_start+tpeak*1.325} {vref+amp_below*0.957349}  {pulse_start+tpeak*1.35} {vref+amp_below*0.951329}  {pulse_start+tpeak*1.375} {vref+amp_below*0.945023}
+ {pulse_start+tpeak*1.4} {vref+amp_below*0.938448}  {pulse_start+tpeak*1.45} {vref+amp_below*0.924561}  {pulse_start+tpeak*1.5} {vref+amp_below*0.909796}
+ {pulse_start+tpeak*1.55} {vref+amp_below*0.894272}  {pulse_start+tpeak*1.6} {vref+amp_below*0.878099}  {pulse_start+tpeak*1.65} {vref+amp_below*0.861376}
+ {pulse_start+tpeak*1.7} {vref+amp_below*0.844195}  {pulse_start+tpeak*1.75} {vref+amp_below*0.826641}  {pulse_start+tpeak*1.8} {vref+amp_below*0.808792}
+ {pulse_start+tpeak*1.85} {vref+amp_below*0.790718}  {pulse_start+tpeak*1.9} {vref+amp_below*0.772482}  {pulse_start+tpeak*1.95} {vref+amp_below*0.754145}
+ {pulse_start+tpeak*2} {vref+amp_below*0.735759}  {pulse_start+tpeak*2.2} {vref+amp_below*0.662627}  {pulse_start+tpeak*2.4} {vref+amp_below*0.591833}
+ {pulse_start+tpeak*2.6} {vref+amp_below*0.524931}  {pulse_start+tpeak*2.8} {vref+amp_below*0.462837}  {pulse_start+tpeak*3} {vref+amp_below*0.406006}
+ {pulse_start+tpeak*3.2} {vref+amp_below*0.354570}  {pulse_start+tpeak*3.4} {vref+amp_below*0.308441}  {pulse_start+tpeak*3.6} {vref+amp_below*0.267385}
+ {pulse_start+tpeak*3.8} {vref+amp_below*0.231078}  {pulse_start+tpeak*4} {vref+amp_below*0.199148}  {pulse_start+tpeak*4.2} {vref+amp_below*0.171201}
+ {pulse_start+tpeak*4.4} {vref+amp_below*0.146842}  {pulse_start+tpeak*4.6} {vref+amp_below*0.125689}  {pulse_start+tpeak*4.8} {vref+amp_below*0.107380}
+ {pulse_start+tpeak*5} {vref+amp_below*0.091578}  {pulse_start+tpeak*5.2} {vref+amp_below*0.077977}  {pulse_start+tpeak*5.4} {vref+amp_below*0.066298}
+ {pulse_start+tpeak*5.6} {vref+amp_below*0.056290}  {pulse_start+tpeak*5.8} {vref+amp_below*0.047733}  {pulse_start+tpeak*6} {vref+amp_below*0.040428}
+ {pulse_start+tpeak*6.2} {vref+amp_below*0.034203}  {pulse_start+tpeak*6.4} {vref+amp_below*0.028906}  {pulse_start+tpeak*6.6} {vref+amp_below*0.024406}
+ {pulse_start+tpeak*6.8} {vref+amp_below*0.020587}  {pulse_start+tpeak*7} {vref+amp_below*0.017351}  {pulse_start+tpeak*7.2} {vref+amp_below*0.014612}
+ {pulse_start+tpeak*7.4} {vref+amp_below*0.012296}  {pulse_start+tpeak*7.6} {vref+amp_below*0.010339}  {pulse_start+tpeak*7.8} {vref+amp_below*0.008687}
+ {pulse_start+tpeak*8} {vref+amp_below*0.007295}  {pulse_start+tpeak*8.2} {vref+amp_below*0.006122}  {pulse_start+tpeak*8.4} {vref+amp_below*0.005135}
+ {pulse_start+tpeak*8.6} {vref+amp_below*0.004304}  {pulse_start+tpeak*8.8} {vref+amp_below*0.003606}  {pulse_start+tpeak*9} {vref+amp_below*0.003019}
+ {pulse_start+tpeak*9.2} {vref+amp_below*0.002527}  {pulse_start+tpeak*9.4} {vref+amp_below*0.002114}  {pulse_start+tpeak*9.6} {vref+amp_below*0.001767}
+ {pulse_start+tpeak*9.8} {vref+amp_below*0.001477}  {pulse_start+tpeak*10} {vref+amp_below*0.001234}
+ )
Vdd5 vdd5 0 {vdd}
Ib5  vdd5 ibias5 {ibias_nom*bias_scale}
Vth5 th5_src 0 {vth_pulse}
Rth5 th5_src inn5 1k
Rin5 pulse_below_src inp5 1k
X5 inp5 inn5 out5 ibias5 vdd5 0 comparator
Cl5 out5 0 50f

.control
save v(half) v(inp1) v(inn1) v(out1) v(inp2) v(inn2) v(out2) v(inp3) v(inn3) v(out3)
+ v(inp4) v(inn4) v(out4) v(inp5) v(inn5) v(out5) v(ibias5) i(vdd5)
tran 2n 215u 0 50n

* trip points, sweep at 1.0 V
let t_up = -1
let t_down = -1
meas tran t_up when v(out1)=v(half) rise=1
meas tran t_down when v(out1)=v(half) fall=1
if (t_up lt 0) or (t_down lt 0)
  echo "comparator_block: no trip at 1.0 V"
  quit 1
end
meas tran vp_up find v(inp1) at=t_up
meas tran vn_up find v(inn1) at=t_up
meas tran vp_down find v(inp1) at=t_down
meas tran vn_down find v(inn1) at=t_down
let trip_up_mv = (vp_up - vn_up)*1000
let trip_down_mv = (vp_down - vn_down)*1000
let hysteresis_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv hysteresis_mv

* trip points, sweep at VDD - 0.4 V
let t_up_top = -1
let t_down_top = -1
meas tran t_up_top when v(out2)=v(half) rise=1
meas tran t_down_top when v(out2)=v(half) fall=1
if (t_up_top lt 0) or (t_down_top lt 0)
  echo "comparator_block: no trip at VDD - 0.4 V"
  quit 1
end
meas tran vp_up_top find v(inp2) at=t_up_top
meas tran vn_up_top find v(inn2) at=t_up_top
meas tran vp_down_top find v(inp2) at=t_down_top
meas tran vn_down_top find v(inn2) at=t_down_top
let trip_up_top_mv = (vp_up_top - vn_up_top)*1000
let trip_down_top_mv = (vp_down_top - vn_down_top)*1000
let hysteresis_top_mv = trip_up_top_mv - trip_down_top_mv
print trip_up_top_mv trip_down_top_mv hysteresis_top_mv

* delay for a 50 mV overdrive step
let t_cross = -1
let t_out = -1
meas tran t_cross when v(inp3)=v(inn3) rise=1
meas tran t_out when v(out3)=v(half) rise=1
if (t_cross lt 0) or (t_out lt 0)
  echo "comparator_block: no output edge for the overdrive step"
  quit 1
end
let delay_ns = (t_out - t_cross)*1e9
print delay_ns

* shaped pulses
* the pulse below the threshold must not fire, so its output's peak is read
* rather than a crossing that a measure would not find
let out_above = -1
let out_below = -1
meas tran out_above max v(out4) from=5u
meas tran out_below max v(out5) from=5u
if (out_above lt 0) or (out_below lt 0)
  echo "comparator_block: shaped pulse measure failed"
  quit 1
end
let fires_7mv = out_above gt v(half)[0]
let fires_below = out_below gt v(half)[0]
meas tran peak_above max v(inp4)
meas tran peak_below max v(inp5)
let peak_above_mv = (peak_above - v(inn4)[0])*1000
let peak_below_mv = (peak_below - v(inn5)[0])*1000
print fires_7mv fires_below peak_above_mv peak_below_mv

* idle supply current, bias input included
meas tran i_idle avg i(vdd5) from=2u to=9u
meas tran ibias_pin_v find v(ibias5) at=5u
let supply_ua = -i_idle*1e6
print supply_ua
.endc

.end
