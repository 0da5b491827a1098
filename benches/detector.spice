* =============================================================================
* detector.spice    PIN diode model, 10 pF with 1 nA leakage
* =============================================================================
* The leakage is an ideal 1 nA into IN. Its 2qI shot noise comes from a diode
* biased at the same 1 nA whose noise current is taken through a large
* capacitor and copied into IN, because a plain current source is silent in
* .noise. The copy carries no DC and no transient current.
.subckt detector in
Cdet   in    0     10p
Ileak  0     in    DC 1n
Ibias  0     shot  DC 1n
Dshot  shot  0     shot_diode
Vsense shot  sense 0
Cshunt sense 0     1
Fshot  0     in    Vsense 1
.model shot_diode D (IS=1e-15 N=1 KF=0)
.ends detector
