charge preamplifier alone: gain, feedback capacitance, supply
* =============================================================================
* preamp_block.spice    preamp open-loop gain and feedback capacitance
* =============================================================================
* Three copies of the cell, each on its own pins. A 10 GOhm resistor from
* PRE to IN sets the operating point in place of the reset. The first copy is
* driven at IN through 1 F for its open-loop gain at 1 Hz. The other two take
* an AC current into IN, and the imaginary part of -i / v(pre) at 1 kHz gives
* the effective feedback capacitance of each range, free of the resistor.
* With Cf_eff = n Cu + Cs for n = 20 and 2 units, the two ranges give the unit
* and the fixed stray from IN to PRE. Finite gain adds Cin / A to Cs, about
* 1.3 fF at 80 dB.

* ---- open loop, range B, supply measured
Vdd1   vdd1   0 {vdd}
Vbias1 bias1  0 {vdd}
Vref1  vref1s 0 0.9
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Rref1  vref1s vref1 1k
Cref1 vref1 0 100p
Vset1  set1s  0 0
Rset1  set1s  settle1 1k
Vrb1   rb1s   0 {vdd}
Rrb1   rb1s   range1 1k
Ipre1  bias1  ib1 20u
Iflt1  bias1  if1 0.27u
Xol    in1 pre1 prea1 vref1 settle1 range1 ib1 if1 vdd1 0 preamp
Cdet1  in1  0 10p
Cpre1  pre1 0 5p
Rdc1   pre1 in1 10g
Cac1   in1  drive1 1
Vac1   drive1 0 dc 0 ac 1

* ---- charge gain, range A
Vdd2   vdd2   0 {vdd}
Vref2  vref2s 0 0.9
Rref2  vref2s vref2 1k
Cref2 vref2 0 100p
Vset2  set2s  0 0
Rset2  set2s  settle2 1k
Vrb2   rb2s   0 0
Rrb2   rb2s   range2 1k
Ipre2  vdd2   ib2 20u
Iflt2  vdd2   if2 0.27u
Xa     in2 pre2 prea2 vref2 settle2 range2 ib2 if2 vdd2 0 preamp
Cdet2  in2  0 10p
Cpre2  pre2 0 5p
Rdc2   pre2 in2 10g
Iq2    0 in2 dc 0 ac 1

* ---- charge gain, range B
Vdd3   vdd3   0 {vdd}
Vref3  vref3s 0 0.9
Rref3  vref3s vref3 1k
Cref3 vref3 0 100p
Vset3  set3s  0 0
Rset3  set3s  settle3 1k
Vrb3   rb3s   0 {vdd}
Rrb3   rb3s   range3 1k
Ipre3  vdd3   ib3 20u
Iflt3  vdd3   if3 0.27u
Xb     in3 pre3 prea3 vref3 settle3 range3 ib3 if3 vdd3 0 preamp
Cdet3  in3  0 10p
Cpre3  pre3 0 5p
Rdc3   pre3 in3 10g
Iq3    0 in3 dc 0 ac 1

.control
* guards in the constant plot
let supply_ua = -1
let open_loop_db = -1
let cf_a_ff = -1
let cf_b_ff = -1

* ---------------------------------------------------------------- operating point
op
let off_in = abs(v(in1) - v(vref1)) + abs(v(in2) - v(vref2)) + abs(v(in3) - v(vref3))
let off_pre = abs(v(pre1) - v(in1)) + abs(v(pre2) - v(in2)) + abs(v(pre3) - v(in3))
let off_vrf = abs(v(xol.vrf) - v(vref1)) + abs(v(xa.vrf) - v(vref2)) + abs(v(xb.vrf) - v(vref3))
* the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vrf gt 1e-3)
  echo "preamp_block: slow node off at the operating point (IN $&off_in, PRE $&off_pre, VREF filter $&off_vrf V)"
  quit 1
end
let supply_ua = -1e6 * i(vdd1)

* ---------------------------------------------------------------- gain and feedback capacitance
ac dec 10 1 10k
let open_db = db(v(pre1) / v(in1))
let cf_a = imag(-1 / v(pre2)) / (2 * pi * real(frequency))
let cf_b = imag(-1 / v(pre3)) / (2 * pi * real(frequency))
meas ac gain_at find open_db at=1
meas ac cf_a_at find cf_a at=1k
meas ac cf_b_at find cf_b at=1k
let open_loop_db = gain_at
let cf_a_ff = 1e15 * cf_a_at
let cf_b_ff = 1e15 * cf_b_at
if (supply_ua le 0) or (open_loop_db le 0) or (cf_b_ff le 0) or (cf_a_ff le cf_b_ff)
  echo "preamp_block: no gain, no supply current, or range A feedback not above range B"
  quit 1
end
setplot const
let unit_ff = (cf_a_ff - cf_b_ff) / 18
let stray_ff = cf_b_ff - 2 * unit_ff
print supply_ua open_loop_db cf_a_ff cf_b_ff unit_ff stray_ff
.endc
.end
