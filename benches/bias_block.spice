bias block testbench with diode loads
* =============================================================================
* bias_block.spice    bias output currents and line regulation
* =============================================================================

.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
X1 ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd 0 bias

* ---------------------------------------------------------------- loads
Vm_pre    ib_pre    load_pre    0
Vm_rst    ib_rst    load_rst    0
Vm_ota    ib_ota    load_ota    0
Vm_cmp_lo ib_cmp_lo load_cmp_lo 0
Vm_cmp_hi ib_cmp_hi load_cmp_hi 0
XL1 load_pre    load_pre    0 0 sg13_hv_nmos w=10u l=2u
XL2 load_rst    load_rst    0 0 sg13_hv_nmos w=2u  l=4u
XL3 load_ota    load_ota    0 0 sg13_hv_nmos w=10u l=2u
XL4 load_cmp_lo load_cmp_lo 0 0 sg13_hv_nmos w=10u l=2u
XL5 load_cmp_hi load_cmp_hi 0 0 sg13_hv_nmos w=10u l=2u

* ib_flt feeds the preamp's VREF filter replica, a diode to VREF
Vm_flt    ib_flt    load_flt    0
Vref      vref      0           0.9
XL6 load_flt    load_flt    vref 0 sg13_hv_nmos w=100u l=4u

.control
* ---------------------------------------------------------------- operating point
op
let ib_pre_ua    = i(vm_pre)*1e6
let ib_rst_ua    = i(vm_rst)*1e6
let ib_flt_ua    = i(vm_flt)*1e6
let ib_ota_ua    = i(vm_ota)*1e6
let ib_cmp_lo_ua = i(vm_cmp_lo)*1e6
let ib_cmp_hi_ua = i(vm_cmp_hi)*1e6
let supply_ua    = -i(vdd)*1e6
if ib_pre_ua lt 1
  echo "bias_block: core is off at the operating point"
  quit 1
end
print ib_pre_ua ib_rst_ua ib_flt_ua ib_ota_ua ib_cmp_lo_ua ib_cmp_hi_ua supply_ua
set ib_pre_nominal = $&ib_pre_ua

* ---------------------------------------------------------------- line regulation
dc vdd 2.7 3.6 0.01
let ib_sweep = i(vm_pre)
let line_pct = 100*(vecmax(ib_sweep) - vecmin(ib_sweep))/($ib_pre_nominal*1e-6)
print line_pct
.endc
.end
