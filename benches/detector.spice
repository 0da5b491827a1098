* =============================================================================
* detector.spice    PIN diode model, 10 pF with 1 nA leakage
* =============================================================================
* The leakage is an ideal current ileak into IN, 1 nA unless an instance sets
* it. Its 2qI shot noise comes from a diode biased at the same current whose
* noise current is taken through a capacitor and copied into IN, because a
* plain current source is silent in .noise. The copy carries no DC and is flat
* above 1 / (2 pi rd 1 nF): 6 Hz at 1 nA, 1.5 kHz at 300 nA and 85 C, both
* below the shaper's band. A 1 F capacitor was tried first and turned
* simulator noise into milliamperes in IN, so transients crawled.
.subckt detector in params: ileak=1n
Cdet   in    0     10p
Ileak  0     in    DC {ileak}
Ibias  0     shot  DC {ileak}
Dshot  shot  0     shot_diode
Vsense shot  sense 0
Cshunt sense 0     1n
Fshot  0     in    Vsense 1
.model shot_diode D (IS=1e-15 N=1 KF=0)
.ends detector
