* =============================================================================
* shaper.spice    pole-zero network and CR-RC passives
* =============================================================================
.subckt shaper pre sum out vg vss

* ---------------------------------------------------------------- pole-zero cancellation
* Cd and Mz are 50 feedback units each (5 pF and 50 reset units on the reset
* gate line), so Rz Cd equals the feedback decay constant in either range.
* Bottom plates on PRE, the follower's low-impedance side. Mz is one device
* with m=50 because ngspice finds no operating point with 50 separate
* weak-inversion instances here, so its mismatch is one draw (pessimistic).
XCD1   cancel pre cap_cmim w=8.165u l=8.165u
XCD2   cancel pre cap_cmim w=8.165u l=8.165u
XCD3   cancel pre cap_cmim w=8.165u l=8.165u
XCD4   cancel pre cap_cmim w=8.165u l=8.165u
XCD5   cancel pre cap_cmim w=8.165u l=8.165u
XCD6   cancel pre cap_cmim w=8.165u l=8.165u
XCD7   cancel pre cap_cmim w=8.165u l=8.165u
XCD8   cancel pre cap_cmim w=8.165u l=8.165u
XCD9   cancel pre cap_cmim w=8.165u l=8.165u
XCD10  cancel pre cap_cmim w=8.165u l=8.165u
XCD11  cancel pre cap_cmim w=8.165u l=8.165u
XCD12  cancel pre cap_cmim w=8.165u l=8.165u
XCD13  cancel pre cap_cmim w=8.165u l=8.165u
XCD14  cancel pre cap_cmim w=8.165u l=8.165u
XCD15  cancel pre cap_cmim w=8.165u l=8.165u
XCD16  cancel pre cap_cmim w=8.165u l=8.165u
XCD17  cancel pre cap_cmim w=8.165u l=8.165u
XCD18  cancel pre cap_cmim w=8.165u l=8.165u
XCD19  cancel pre cap_cmim w=8.165u l=8.165u
XCD20  cancel pre cap_cmim w=8.165u l=8.165u
XCD21  cancel pre cap_cmim w=8.165u l=8.165u
XCD22  cancel pre cap_cmim w=8.165u l=8.165u
XCD23  cancel pre cap_cmim w=8.165u l=8.165u
XCD24  cancel pre cap_cmim w=8.165u l=8.165u
XCD25  cancel pre cap_cmim w=8.165u l=8.165u
XCD26  cancel pre cap_cmim w=8.165u l=8.165u
XCD27  cancel pre cap_cmim w=8.165u l=8.165u
XCD28  cancel pre cap_cmim w=8.165u l=8.165u
XCD29  cancel pre cap_cmim w=8.165u l=8.165u
XCD30  cancel pre cap_cmim w=8.165u l=8.165u
XCD31  cancel pre cap_cmim w=8.165u l=8.165u
XCD32  cancel pre cap_cmim w=8.165u l=8.165u
XCD33  cancel pre cap_cmim w=8.165u l=8.165u
XCD34  cancel pre cap_cmim w=8.165u l=8.165u
XCD35  cancel pre cap_cmim w=8.165u l=8.165u
XCD36  cancel pre cap_cmim w=8.165u l=8.165u
XCD37  cancel pre cap_cmim w=8.165u l=8.165u
XCD38  cancel pre cap_cmim w=8.165u l=8.165u
XCD39  cancel pre cap_cmim w=8.165u l=8.165u
XCD40  cancel pre cap_cmim w=8.165u l=8.165u
XCD41  cancel pre cap_cmim w=8.165u l=8.165u
XCD42  cancel pre cap_cmim w=8.165u l=8.165u
XCD43  cancel pre cap_cmim w=8.165u l=8.165u
XCD44  cancel pre cap_cmim w=8.165u l=8.165u
XCD45  cancel pre cap_cmim w=8.165u l=8.165u
XCD46  cancel pre cap_cmim w=8.165u l=8.165u
XCD47  cancel pre cap_cmim w=8.165u l=8.165u
XCD48  cancel pre cap_cmim w=8.165u l=8.165u
XCD49  cancel pre cap_cmim w=8.165u l=8.165u
XCD50  cancel pre cap_cmim w=8.165u l=8.165u
XMZ  cancel vg pre pre sg13_hv_pmos w=0.5u l=20u m=50  $ 50 units, 2 MOhm at Vds = 0
XMK1 cancel cancel pre    vss sg13_hv_nmos w=0.5u l=0.5u  $ same clamp as the preamp's, keeps
XMK2 pre    pre    cancel vss sg13_hv_nmos w=0.5u l=0.5u  $ Mz's network the mirror of Mf's

* ---------------------------------------------------------------- CR-RC
* R2 is 19 rhigh units of 120 um in series and R1 one unit of 124 um, so
* R2/R1 holds over corners. R1 is 3 % longer than a unit to centre the range A
* gain at 3.5 mV/fC: the MIM's absolute tolerance moves the charge gain by
* -10 % to +11 % from slow to fast, which leaves about 2 % of room each side in
* the channel's event window. C2 sets tau2 = R2 C2 = 0.75 us by the sheet
* value (163 kOhm a unit); a 120 um unit simulated as 177.6 kOhm, which makes
* tau2 0.81 us and Cd (R1 || Rz) 0.84 us.
XR1  cancel sum vss rhigh w=1u l=124u  $ 168 kOhm by the sheet value, 184 kOhm as simulated
XR2a sum  r2n1  vss rhigh w=1u l=120u
XR2b r2n1 r2n2  vss rhigh w=1u l=120u
XR2c r2n2 r2n3  vss rhigh w=1u l=120u
XR2d r2n3 r2n4  vss rhigh w=1u l=120u
XR2e r2n4 r2n5  vss rhigh w=1u l=120u
XR2f r2n5 r2n6  vss rhigh w=1u l=120u
XR2g r2n6 r2n7  vss rhigh w=1u l=120u
XR2h r2n7 r2n8  vss rhigh w=1u l=120u
XR2i r2n8 r2n9  vss rhigh w=1u l=120u
XR2j r2n9 r2n10 vss rhigh w=1u l=120u
XR2k r2n10 r2n11 vss rhigh w=1u l=120u
XR2l r2n11 r2n12 vss rhigh w=1u l=120u
XR2m r2n12 r2n13 vss rhigh w=1u l=120u
XR2n r2n13 r2n14 vss rhigh w=1u l=120u
XR2o r2n14 r2n15 vss rhigh w=1u l=120u
XR2p r2n15 r2n16 vss rhigh w=1u l=120u
XR2q r2n16 r2n17 vss rhigh w=1u l=120u
XR2r r2n17 r2n18 vss rhigh w=1u l=120u
XR2s r2n18 out   vss rhigh w=1u l=120u
XC2  sum  out cap_cmim w=12.65u l=12.65u  $ 0.24 pF

* ---- estimated wire loads (remove when drawn)
CW1 cancel vss 40f
CW2 sum    vss 20f
CW3 out    vss 30f
.ends shaper
