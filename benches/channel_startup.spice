channel start-up from a supply ramp, one range a run
* =============================================================================
* channel_startup.spice    channel settling after power-up
* =============================================================================
.include circuits/docafe.spice
.include benches/detector.spice

* ---- timing
* SETTLE stays high for 15 ms from the start of the ramp, the time the event
* logic is to give it after reset. With SETTLE held high, range A's PRE and
* OUT came within 2 mV of their level after 10.6 ms at typical and 6.8 ms at
* slow. The servo integrator then moves a few millivolts more at its slow
* rate once SETTLE is low, and in range A that sets the figure.
.param t_ramp   = 10u
.param t_settle = 15m
* range_select (0 range A, 1 range B) comes from the row's at = in
* signoff/docafe.toml, so each range is a run of its own and the two run side
* by side. Range A runs 50 ms, range B 30 ms: range B settles 15 to 18 ms
* after the ramp, so the shorter run still shows it in its band for 12 ms.
.param t_run = {range_select > 0.5 ? 30m : 50m}

* ---- pins
* The op analysis takes the DC values, the transient the waveforms. VREF
* ramps with the supply, as a reference made from it would: held at 0.9 V
* from the start, the transient stopped 4 us after the ramp with 'timestep
* too small' on VREF.
Vdd   vdd    0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vref  vref_s 0 dc 0.9 pwl(0 0 {t_ramp} 0.9)
Rref  vref_s vref 1k
Vset  set_s  0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_settle} {vdd} {t_settle + 10n} 0)
Rset  set_s  settle 1k
Erb   rb_s   0 vdd 0 {range_select}
Rrb   rb_s   range_b 1k
Vlo   lo_s   0 1.054
Rlo   lo_s   vth_lo 1k
Vhi   hi_s   0 1.964
Rhi   hi_s   vth_hi 1k
* the run's length and range as node voltages, for the control block
Vrun  run_s  0 {t_run}
Vrs   range_s 0 {range_select}

* ---- solver
* At the sign-off tolerances the power-up transient at slow stopped with
* 'timestep too small' on VREF at 41 us, a smooth point, where a run of the
* same deck ending at 42 us went through. A tenth of the default relative
* tolerance, which the kit's MOS models are known to need in such stops,
* carried it through. Set in the sign-off options for every bench, it
* stopped other benches' first time steps (doc/notes/timestep.rst).
* Unlike the other benches, this one leaves the VREF pin without its 100 pF:
* with it, the schematic run at typical stopped at 1.4 ms; without it the
* schematic run at slow stops at 4.5 ms, and the runs on the extracted core
* go through at every corner.
.option reltol=1e-4

* ---- channel and loads
Xdet  in detector
Xdut  in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd 0 docafe
Cout  out     0 2p
Clo   disc_lo 0 50f
Chi   disc_hi 0 50f

.control
save in out vref xdut.pre xdut.vg xdut.xrst.vgref xdut.xrst.sint xdut.xpre.vrf run_s range_s

* guards in the constant plot
let final_in = 0
let final_pre = 0
let final_vg = 0
let final_sint = 0
let final_out = 0
let t_stop = -1
let range_b_run = -1
let t_end = -1
let settle_ms = -1

* ---------------------------------------------------------------- final state
op
let off_in = abs(v(in) - v(vref))
let off_pre = abs(v(xdut.pre) - v(in))
let off_vg = abs(v(xdut.vg) - v(xdut.xrst.vgref))
let off_vrf = abs(v(xdut.xpre.vrf) - v(vref))
* the servo's and the gate buffer's offsets reach 11 and 13 mV at 4 sigma
if (off_in gt 5e-3) or (off_pre gt 15e-3) or (off_vg gt 15e-3) or (off_vrf gt 1e-3)
  echo "channel_startup: slow node off at the operating point (IN $&off_in, PRE $&off_pre, gate line $&off_vg, VREF filter $&off_vrf V)"
  quit 1
end
let final_in = v(in)
let final_pre = v(xdut.pre)
let final_vg = v(xdut.vg)
let final_sint = v(xdut.xrst.sint)
let final_out = v(out)
let t_stop = v(run_s)
let range_b_run = v(range_s)
if (t_stop lt 20e-3) or (t_stop gt 60e-3)
  echo "channel_startup: no run length for range_select $&range_b_run"
  quit 1
end

* ---------------------------------------------------------------- power-up
* Steps of at most 10 us. With 100 us the range B channel at slow stopped
* with 'timestep too small' on VREF at 4.4 ms, where its preamp leaves the
* rail once the servo takes the leakage off the reset units.
tran 1u $&t_stop 0 10u
let t_end = time[length(time) - 1]
if t_end lt t_stop * 0.999
  echo "channel_startup: transient stopped at $&t_end s"
  quit 1
end

* A node is outside its band until the last sample that is more than 2 mV
* off, and the settling time is the sample after that one.
let late_in = vecmax(time * (abs(v(in) - final_in) gt 2e-3))
let late_pre = vecmax(time * (abs(v(xdut.pre) - final_pre) gt 2e-3))
let late_vg = vecmax(time * (abs(v(xdut.vg) - final_vg) gt 2e-3))
let late_sint = vecmax(time * (abs(v(xdut.xrst.sint) - final_sint) gt 2e-3))
let late_out = vecmax(time * (abs(v(out) - final_out) gt 2e-3))
print late_in late_pre late_vg late_sint late_out
let t_last = vecmax(time * ((abs(v(in) - final_in) gt 2e-3) + (abs(v(xdut.pre) - final_pre) gt 2e-3) + (abs(v(xdut.vg) - final_vg) gt 2e-3) + (abs(v(xdut.xrst.sint) - final_sint) gt 2e-3) + (abs(v(out) - final_out) gt 2e-3) gt 0))
if t_last ge t_end
  echo "channel_startup: a node of the range_select $&range_b_run run is still more than 2 mV off its operating point at $&t_end s"
  quit 1
end
let t_settled = vecmin(time + 1 * (time le t_last))
let settle_ms = 1000 * (t_settled - 10e-6)

setplot const
if settle_ms lt 0
  echo "channel_startup: no result"
  quit 1
end
print range_b_run settle_ms
.endc
.end
