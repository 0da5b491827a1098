* =============================================================================
* comparator.spice    continuous-time comparator with hysteresis
* =============================================================================

.subckt comparator inp inn out ibias vdd vss

* ---- bias
XMN0  ibias  ibias  vss    vss    sg13_hv_nmos w=8u   l=2u          $ diode, gm/ID 10, pin at 0.74 to 0.80 V
XMN3  pbias  ibias  vss    vss    sg13_hv_nmos w=4u   l=2u          $ half of ibias into the PMOS diode
XMP3  pbias  pbias  vdd    vdd    sg13_hv_pmos w=5u   l=2u          $ diode, same density as the PMOS tail

* ---- NMOS input pair, upper common mode
XMN4  tail_n ibias  vss    vss    sg13_hv_nmos w=8u   l=2u          $ tail 1:1, Vdsat 0.2 V
XMN1  sum_a  inn    tail_n vss    sg13_hv_nmos w=60u  l=2u   ng=6   $ gm/ID 24, WL 120 um2 for 0.9 mV sigma
XMN2  sum_b  inp    tail_n vss    sg13_hv_nmos w=60u  l=2u   ng=6   $ matched to XMN1

* ---- PMOS input pair, lower common mode
XMP4  tail_p pbias  vdd    vdd    sg13_hv_pmos w=10u  l=2u          $ tail 2:1 from the PMOS diode
XMP1  fold_a inp    tail_p tail_p sg13_hv_pmos w=40u  l=1.5u ng=4   $ gm/ID 16, WL 60 um2 for 0.8 mV sigma
XMP2  fold_b inn    tail_p tail_p sg13_hv_pmos w=40u  l=1.5u ng=4   $ matched to XMP1

* ---- PMOS pair folded onto the summing nodes
XMN5  fold_a fold_a vss    vss    sg13_hv_nmos w=4u   l=10u         $ gm/ID 5, long so its offset stays near 0.4 mV
XMN6  sum_a  fold_a vss    vss    sg13_hv_nmos w=4u   l=10u         $ copy of XMN5
XMN7  fold_b fold_b vss    vss    sg13_hv_nmos w=4u   l=10u         $ as XMN5
XMN8  sum_b  fold_b vss    vss    sg13_hv_nmos w=4u   l=10u         $ copy of XMN7

* ---- summing loads
* The cross pair is 2/3 of the diode, so it boosts the gain about three
* times without latching. Hysteresis comes from the output instead.
XMP5  sum_a  sum_a  vdd    vdd    sg13_hv_pmos w=6u   l=2u          $ diode, gm/ID 7, Vsg 0.9 V keeps the NMOS pair saturated
XMP6  sum_b  sum_b  vdd    vdd    sg13_hv_pmos w=6u   l=2u          $ as XMP5
XMP7  sum_a  sum_b  vdd    vdd    sg13_hv_pmos w=4u   l=2u          $ cross pair, 2/3 of the diode
XMP8  sum_b  sum_a  vdd    vdd    sg13_hv_pmos w=4u   l=2u          $ as XMP7

* ---- second stage
XMP9  stage2 sum_b  vdd    vdd    sg13_hv_pmos w=1.5u l=2u          $ 1:4 copy of the sum_b diode
XMP10 mirror sum_a  vdd    vdd    sg13_hv_pmos w=1.5u l=2u          $ 1:4 copy of the sum_a diode
XMN9  mirror mirror vss    vss    sg13_hv_nmos w=2u   l=8u          $ diode, long because its offset sees one stage of gain
XMN10 stage2 mirror vss    vss    sg13_hv_nmos w=2u   l=8u          $ copy of XMN9

* ---- output inverters
XMN11 out_b  stage2 vss    vss    sg13_hv_nmos w=1u   l=0.45u       $ minimum length, small load on stage2
XMP11 out_b  stage2 vdd    vdd    sg13_hv_pmos w=1u   l=0.45u       $ weak PMOS for a threshold below VDD/2
XMN12 out    out_b  vss    vss    sg13_hv_nmos w=2u   l=0.45u       $ sized for 50 fF of logic input
XMP12 out    out_b  vdd    vdd    sg13_hv_pmos w=4u   l=0.45u       $ twice the NMOS for equal edges

* ---- hysteresis
* The output steers a small sink into the summing node that holds the
* present decision, which moves the trip point by about Ih / gm.
* The switches' gates follow the outputs through 1 MOhm and 200 fF, so the
* sink changes sides about 0.2 us after the decision instead of within the
* output's own 1 ns edge. Driven straight from the outputs, the loop closed
* within one simulator time step: 28 of 72 runs of 200 shaped pulses through
* the comparator alone stopped where it switched, with no finite solution
* (doc/notes/timestep.rst); with this lag, 1 of 72 did.
XMN13 hyst   ibias  vss    vss    sg13_hv_nmos w=0.5u l=5u          $ 1/36 of ibias (0.14 uA), 3 to 5 mV of hysteresis
XMN14 sum_b  gsw_b  hyst   vss    sg13_hv_nmos w=0.5u l=0.45u       $ switch
XMN15 sum_a  gsw_a  hyst   vss    sg13_hv_nmos w=0.5u l=0.45u       $ switch
XRH1  out    gsw_b  vss    rhigh        w=0.5u l=368u               $ 1 MOhm, 1360 Ohm/sq over 735 squares
XCH1  gsw_b  vss    cap_cmim     w=11.5u l=11.5u                    $ 200 fF, 0.2 us with XRH1
XRH2  out_b  gsw_a  vss    rhigh        w=0.5u l=368u               $ as XRH1
XCH2  gsw_a  vss    cap_cmim     w=11.5u l=11.5u                    $ as XCH1

* ---- estimated wire loads (remove when drawn)
C1  sum_a  vss  10f
C2  sum_b  vss  10f
C3  fold_a vss  5f
C4  fold_b vss  5f
C5  stage2 vss  5f
C6  mirror vss  5f
C7  out_b  vss  5f
C8  out    vss  10f
C9  inp    vss  10f
C10 inn    vss  10f

.ends comparator
