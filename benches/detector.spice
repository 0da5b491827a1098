* =============================================================================
* detector.spice    PIN diode model, 10 pF with 1 nA leakage
* =============================================================================
* The leakage is an ideal 1 nA into IN. Its 2qI shot noise comes from a diode
* biased at the same 1 nA whose noise current is taken through a capacitor
* and copied into IN, because a plain current source is silent in .noise.
* The copy carries no DC. 1 nF is far below the diode's 26 MOhm above 1 kHz,
* and a 1 F capacitor was tried first and turned simulator noise into
* milliamperes in IN, so transients crawled.
.subckt detector in
Cdet   in    0     10p
Ileak  0     in    DC 1n
Ibias  0     shot  DC 1n
Dshot  shot  0     shot_diode
Vsense shot  sense 0
Cshunt sense 0     1n
Fshot  0     in    Vsense 1
.model shot_diode D (IS=1e-15 N=1 KF=0)
.ends detector
