* =============================================================================
* standin_docafe_loop.spice    test stand-in for the preamp loop bench
* =============================================================================
* Not a circuit of the product. PRE is -A(s) (IN - VREF) around 0.9 V, with
* A(s) = A0 / ((1 + s/p1) (1 + s/p2)), where A0, p1 and the second pole of
* each range (p2a with RANGE_B low, p2b with it high) are the parameters
* standin_a0, standin_p1, standin_p2a and standin_p2b that a test sets. PRE's
* operating point and the reset gate line sit where the bench checks them.
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref range_b vdd vss
E1    n1  vss  vref in {standin_a0}
R1    n1  n2   1k
C1    n2  vss  {1 / (6.283185307 * 1k * standin_p1)}
E2a   n3a vss  n2 vss 1
R2a   n3a n4a  1k
C2a   n4a vss  {1 / (6.283185307 * 1k * standin_p2a)}
E2b   n3b vss  n2 vss 1
R2b   n3b n4b  1k
C2b   n4b vss  {1 / (6.283185307 * 1k * standin_p2b)}
Bpre  pre vss  V = 0.9 + v(n4a) + u(v(range_b) - 1.65) * (v(n4b) - v(n4a))
Vvg   vg  vss  1
Xrst  vg  standin_loop_gate_replica
Rout  out  vss 1k
Rlo   disc_lo vss 1k
Rhi   disc_hi vss 1k
.ends docafe

* the reset's replica gate node, vgref, at the gate line's voltage
.subckt standin_loop_gate_replica vg
Rq  vg    vgref 1
Rl  vgref 0     1g
.ends standin_loop_gate_replica
