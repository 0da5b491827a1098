* =============================================================================
* standin_bias.spice    test stand-in for the bias in the start-up bench
* =============================================================================
* Not a circuit of the product. Each output sources 20 uA that rises as
* 1 - exp(-t/tau) from the end of the bench's supply ramp (its parameter
* ramp), with tau = standin_tau_fast for the 10 us ramp and standin_tau_slow
* for the 1 ms ramp; a test sets both. The current settles within 2 % tau ln 50
* after the ramp.
.subckt bias ib_pre ib_rst ib_ota ib_cmp_lo ib_cmp_hi vdd vss
.param tau = {ramp < 1e-4 ? standin_tau_fast : standin_tau_slow}
B1 vdd ib_pre    I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B2 vdd ib_rst    I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B3 vdd ib_ota    I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B4 vdd ib_cmp_lo I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
B5 vdd ib_cmp_hi I = 20u * (1 - exp(-max(time - ramp, 0) / tau))
.ends bias
