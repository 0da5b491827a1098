* =============================================================================
* standin_docafe_threshold.spice    channel stand-in for the threshold test
* =============================================================================
* Not a circuit of the product. The current into IN charges 0.1051 pF with a
* 1 us decay, and a second 1 us pole shapes it, so OUT peaks 3.5 mV/fC above
* its baseline after 1 us, and the detector's 1 nA holds that baseline 9.5 mV
* above VREF. Each comparator fires where OUT passes its threshold plus
* standin_off_lo or standin_off_hi (volts), so the firing charge is off by
* that offset less 9.5 mV, over the gain.
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Vsense in  in_s 0
Rin    in_s vref 1k
Fq     0   q   Vsense 1
Cq     q   0   0.1051p
Rq     q   0   9.51meg
Eq     qb  0   q 0 1
Rs     qb  qs  1k
Cs     qs  0   1n
Bout   out vss V = v(vref) + v(qs)
Blo    disc_lo vss V = v(vdd) * 0.5 * (1 + tanh((v(out) - v(vth_lo) - standin_off_lo) / 0.2m))
Bhi    disc_hi vss V = v(vdd) * 0.5 * (1 + tanh((v(out) - v(vth_hi) - standin_off_hi) / 0.2m))
Vpre   pre vss 0.9
Vvg    vg  vss 1
Xrst   vg  standin_threshold_reset
Xpre   vref standin_threshold_filter
.ends docafe

.subckt standin_threshold_reset vg
Rq    vg    vgref 1
Rl    vgref 0     1g
Vs    sint  0     1
.ends standin_threshold_reset

.subckt standin_threshold_filter vref
Rf    vref vrf 1
Rl    vrf  0   1g
.ends standin_threshold_filter
