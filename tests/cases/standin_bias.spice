* =============================================================================
* standin_bias.spice    bias stand-in for the start-up bench test
* =============================================================================
* Not a circuit of the product. Each output sources 20 uA that rises as
* 1 - exp(-t/tau) from the end of the bench's supply ramp (its parameter
* ramp), with tau = standin_tau_fast for the 10 us ramp and standin_tau_slow
* for the 1 ms ramp; a test sets both. The PTAT outputs ib_rst and ib_flt take
* standin_ptat_scale times that tau. An output settles within 2 % tau ln 50
* after the ramp.
.subckt bias ib_pre ib_rst ib_flt ib_ota ib_cmp_lo ib_cmp_hi vdd vss
.param tau = {ramp < 1e-4 ? standin_tau_fast : standin_tau_slow}
.param tau_ptat = {tau * standin_ptat_scale}
B1 vdd ib_pre    I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B2 vdd ib_rst    I = 20u * (1 - exp(-max(time - ramp, 0) / tau_ptat))
B3 vdd ib_flt    I = 20u * (1 - exp(-max(time - ramp, 0) / tau_ptat))
B4 vdd ib_ota    I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B5 vdd ib_cmp_lo I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B6 vdd ib_cmp_hi I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
.ends bias
