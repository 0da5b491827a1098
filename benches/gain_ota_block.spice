gain_ota block bench
* =============================================================================
* gain_ota_block.spice    gain stage open loop, loop gain, swing, step
* =============================================================================

.option method=gear reltol=1e-4

* ---- supplies and bias
* The bias block's output follows the corner (0.4x slow, 3x fast), and the
* corner is only visible here through the supply.
.param ibscale = {vdd < 3.0 ? 0.4 : (vdd > 3.45 ? 3 : 1)}
.param ibota   = {10u * ibscale}

Vref   vrefs 0    0.9
Vdd1   vdd1  0    {vdd}
Vdd2   vdd2  0    {vdd}
Vdd3   vdd3  0    {vdd}
Vdd4   vdd4  0    {vdd}
Ib1    vdd1  ib1  {ibota}
Ib2    vdd2  ib2  {ibota}
Ib3    vdd3  ib3  {ibota}
Ib4    vdd4  ib4  {ibota}

* ---- open loop
* The 1 GH choke closes the loop at DC only, so the stage is biased by its
* own offset and the AC gain is taken open loop from inp.
Rin1   vrefs ac1  1k
Vac1   inp1  ac1  dc 0 ac 1
Xol    inp1  inn1 out1 ib1 vdd1 0 gain_ota
Lol    out1  inn1 1e9
Col    inn1  vrefs 1
Cl1    out1  0    2.1p

* ---- loop gain, broken at the output
Rin2   vrefs inp2 1k
Xlg    inp2  inn2 out2 ib2 vdd2 0 gain_ota
Cl2    out2  0    2.1p
Lbrk   out2  fb2  1e9
Cbrk   fb2   tst2 1
Vtst   tst2  0    dc 0 ac 1
Rpre2  vrefs pre2 1k
XCd2   x2    pre2 cap_cmim w=57.7u l=57.7u
XR1n2  x2    inn2 0 rhigh w=1u l=120u
XC22   inn2  fb2  cap_cmim w=12.65u l=12.65u
XR22   fb2   inn2 0 rstring

* ---- output swing, closed loop driven at X
Rin3   vrefs inp3 1k
Vx3    x3    0    0.9
Xsw    inp3  inn3 out3 ib3 vdd3 0 gain_ota
Cl3    out3  0    2.1p
XR1n3  x3    inn3 0 rhigh w=1u l=120u
XC23   inn3  out3 cap_cmim w=12.65u l=12.65u
XR23   out3  inn3 0 rstring

* ---- step response, full-scale range A signal
Rin4   vrefs inp4 1k
Vpre4  pres4 0    pwl(0 0.9 2u 0.9 2.02u 0.7)
Rpre4  pres4 pre4 1k
Xtr    inp4  inn4 out4 ib4 vdd4 0 gain_ota
Cl4    out4  0    2.1p
XCd4   x4    pre4 cap_cmim w=57.7u l=57.7u
XR1n4  x4    inn4 0 rhigh w=1u l=120u
XC24   inn4  out4 cap_cmim w=12.65u l=12.65u
XR24   out4  inn4 0 rstring

* ---- R2, nineteen R1 units in series
.subckt rstring a b bn
XU1  a   n1  bn rhigh w=1u l=120u
XU2  n1  n2  bn rhigh w=1u l=120u
XU3  n2  n3  bn rhigh w=1u l=120u
XU4  n3  n4  bn rhigh w=1u l=120u
XU5  n4  n5  bn rhigh w=1u l=120u
XU6  n5  n6  bn rhigh w=1u l=120u
XU7  n6  n7  bn rhigh w=1u l=120u
XU8  n7  n8  bn rhigh w=1u l=120u
XU9  n8  n9  bn rhigh w=1u l=120u
XU10 n9  n10 bn rhigh w=1u l=120u
XU11 n10 n11 bn rhigh w=1u l=120u
XU12 n11 n12 bn rhigh w=1u l=120u
XU13 n12 n13 bn rhigh w=1u l=120u
XU14 n13 n14 bn rhigh w=1u l=120u
XU15 n14 n15 bn rhigh w=1u l=120u
XU16 n15 n16 bn rhigh w=1u l=120u
XU17 n16 n17 bn rhigh w=1u l=120u
XU18 n17 n18 bn rhigh w=1u l=120u
XU19 n18 b   bn rhigh w=1u l=120u
.ends rstring

.control
set num_threads=1

* operating point
op
let out_dc    = v(out2)
let offset_mv = 1000 * (v(inn2) - v(inp2))
print out_dc offset_mv
print @n.xlg.xm1.nsg13_hv_pmos[gm] @n.xlg.xm3.nsg13_hv_nmos[gm] @n.xlg.xm6.nsg13_hv_nmos[gm]
print @n.xlg.xm1.nsg13_hv_pmos[ids] @n.xlg.xm7.nsg13_hv_pmos[ids] @n.xlg.xm7.nsg13_hv_pmos[vdss]
print v(xlg.tail) v(xlg.first) v(ib2)

* open loop and loop gain
ac dec 50 1 1g
meas ac dc_gain_db find vdb(out1) at=1
meas ac fu_ol when vdb(out1)=0 fall=1
let gbw_mhz = fu_ol / 1e6
print gbw_mhz
let tl    = -v(out2)
let tdb   = db(tl)
let tph   = 180 / pi * cph(tl)
meas ac fu_loop when tdb=0 fall=last
meas ac ph_loop find tph at=fu_loop
* cph may start at +180 or -180 degrees, so wrap the margin into one turn
let pm_deg = ph_loop + 180 + 360 * (ph_loop lt -180) - 360 * (ph_loop gt 180)
let fu_loop_mhz = fu_loop / 1e6
print pm_deg fu_loop_mhz

* output swing
dc Vx3 0.72 0.97 0.5m
let gain  = -deriv(v(out3))
let mid   = (0.85 + v(vdd3)[0] - 0.2) / 2
meas dc gmid find gain when v(out3)=$&mid
let gnorm = gain / gmid
meas dc swing_hi_v find v(out3) when gnorm=0.9 rise=1
meas dc swing_lo_v find v(out3) when gnorm=0.9 fall=last
print gmid

* step
tran 5n 12u
meas tran base    avg v(out4) from=1.5u to=2u
meas tran supply  avg i(Vdd4) from=1.5u to=2u
meas tran vmax    max v(out4) from=2u to=12u
let slope = deriv(v(out4))
meas tran tmax    when slope=0 fall=1 from=2.1u
let supply_ua = -1e6 * supply
let peak_v    = vmax - base
let tpeak_us  = (tmax - 2.01u) * 1e6
print supply_ua peak_v tpeak_us base
.endc

.end
