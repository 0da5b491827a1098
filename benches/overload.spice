dead time after overloads in range B and full-scale rate in range A
* =============================================================================
* overload.spice    dead time and full-scale rate
* =============================================================================
* Range B takes 100 fC at 5 us and 400 fC at 2 ms. The dead time after each
* is the time from the event until PRE stays within 20 mV of its baseline
* and OUT within 35 mV of its own, a tenth of the 350 mV that a 10 fC event
* gives in range B, so a later 10 fC event is seen at nine tenths of its
* size or more.
*
* Range A takes 400 fC at 5 us. A full-scale step saturates the reset units,
* which then carry a fixed current until PRE is back within a few Ut. PRE's
* slope from 3 to 4 us after the event, times the 2 pF of range A feedback,
* is that current, and that current over 400 fC is the highest mean rate of
* full-scale events that the reset can carry before PRE walks off.
.include circuits/docafe.spice
.include benches/detector.spice

* ---- pins
* VREF pin: 1 kOhm source, 100 pF decoupling (doc/notes/timestep.rst)
Vdd   vdd    0 {vdd}
Vref  vref_s 0 0.9
Rref  vref_s vref 1k
Cref vref 0 100p
Vset  set_s  0 0
Rset  set_s  settle 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k

* ---- channel and loads
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f
Vrb   rb_s   0 {range_select * vdd}
Rrb   rb_s   range_b 1k
.param range_select = 1
.param q_first = 100
.param q_second = 400

Iq 0 in pwl(0 0 5u 0 5.005u {q_first*50e-9} 5.020u {q_first*50e-9} 5.025u 0
+ 2000u 0 2000.005u {q_second*50e-9} 2000.020u {q_second*50e-9} 2000.025u 0)

.control
save in out vref vdd disc_lo disc_hi xdut.pre

* results live in the constant plot, so they outlast each analysis
let dead_100fc_us = -1
let dead_400fc_us = -1
let reset_current_na = -1
let full_scale_rate_khz = -1
let recovery_a_us = -1

* ---------------------------------------------------------------- range B
alterparam range_select = 1
alterparam q_first = 100
alterparam q_second = 400
reset
tran 100n 6m 0 500n
if time[length(time) - 1] lt 6e-3 * 0.999
  echo "overload: range B transient stopped early"
  quit 1
end
let base_pre = -1
let base_out = -1
meas tran base_pre find v(xdut.pre) at=4.5u
meas tran base_out find v(out) at=4.5u
if (base_pre lt 0) or (base_out lt 0)
  echo "overload: range B baseline measure failed"
  quit 1
end
let away = (abs(v(xdut.pre) - base_pre) gt 20e-3) + (abs(v(out) - base_out) gt 35e-3)
let first = (time gt 5e-6) * (time lt 2e-3)
let second = (time gt 2e-3)
let last_first = vecmax((away gt 0) * first * time)
let last_second = vecmax((away gt 0) * second * time)
* the channel must be back well before the next event and the window's end
if (last_first le 5e-6) or (last_first gt 1.9e-3) or (last_second le 2e-3) or (last_second gt 5.9e-3)
  echo "overload: range B never left its baseline or never came back"
  quit 1
end
let dead_100fc_us = 1e6 * (last_first - 5e-6)
let dead_400fc_us = 1e6 * (last_second - 2e-3)

* ---------------------------------------------------------------- range A
alterparam range_select = 0
alterparam q_first = 400
alterparam q_second = 0
reset
tran 100n 1m 0 500n
if time[length(time) - 1] lt 1e-3 * 0.999
  echo "overload: range A transient stopped early"
  quit 1
end
let base_pre = -1
let early = -1
let late = -1
meas tran base_pre find v(xdut.pre) at=4.5u
meas tran early find v(xdut.pre) at=8u
meas tran late find v(xdut.pre) at=9u
if (base_pre lt 0) or (early lt 0) or (late lt 0)
  echo "overload: range A measure failed"
  quit 1
end
let slope = (late - early) / 1e-6
if slope le 0
  echo "overload: PRE does not recover in range A"
  quit 1
end
let away = abs(v(xdut.pre) - base_pre) gt 1e-3
let last_a = vecmax(away * (time gt 5e-6) * time)
if last_a gt 0.99e-3
  echo "overload: PRE not back in range A within 1 ms"
  quit 1
end
let recovery_a_us = 1e6 * (last_a - 5e-6)
let reset_current_na = 1e9 * 2e-12 * slope
let full_scale_rate_khz = 1e-3 * reset_current_na * 1e-9 / 400e-15

setplot const
print dead_100fc_us dead_400fc_us reset_current_na full_scale_rate_khz recovery_a_us
.endc
.end
