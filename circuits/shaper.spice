* =============================================================================
* shaper.spice    pole-zero network and CR-RC passives
* =============================================================================
.subckt shaper pre sum out vg vref vss

* ---------------------------------------------------------------- pole-zero cancellation
* Cd and Mz are 50 feedback units each (5 pF and 50 reset units on the reset
* gate line), so Rz Cd equals the feedback decay constant in either range.
* Bottom plates on PRE, the follower's low-impedance side. Mz is one kit
* device with m=50, one mismatch draw with the sigma of all 50 units, and
* its well is on VREF like every Mf unit.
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
XMZ  cancel vg pre vref sg13_hv_pmos w=1.2u l=48u m=50  $ 50 units, 2 MOhm at Vds = 0

* ---------------------------------------------------------------- CR-RC
* R2 is 19 rhigh units of 110 um in series and R1 one unit of 124 um, all
* 1 um wide, so R2/R1 holds over corners. The gain moves by -9 % to +10 %
* from slow to fast with the MIM's absolute tolerance, and R2/R1 places it
* so that the channel's 266.3 and 341.3 fC events both keep about 2 % of room
* from the 304 fC threshold at the two ends. C2 keeps tau2 = R2 C2 near
* 0.81 us with units that simulate as 1.48 kOhm/um; Cd (R1 || Rz) is 0.84 us.
XR1  cancel sum vss rhigh w=1u l=124u  $ 168 kOhm by the sheet value, 184 kOhm as simulated
XR2a sum  r2n1  vss rhigh w=1u l=110u
XR2b r2n1 r2n2  vss rhigh w=1u l=110u
XR2c r2n2 r2n3  vss rhigh w=1u l=110u
XR2d r2n3 r2n4  vss rhigh w=1u l=110u
XR2e r2n4 r2n5  vss rhigh w=1u l=110u
XR2f r2n5 r2n6  vss rhigh w=1u l=110u
XR2g r2n6 r2n7  vss rhigh w=1u l=110u
XR2h r2n7 r2n8  vss rhigh w=1u l=110u
XR2i r2n8 r2n9  vss rhigh w=1u l=110u
XR2j r2n9 r2n10 vss rhigh w=1u l=110u
XR2k r2n10 r2n11 vss rhigh w=1u l=110u
XR2l r2n11 r2n12 vss rhigh w=1u l=110u
XR2m r2n12 r2n13 vss rhigh w=1u l=110u
XR2n r2n13 r2n14 vss rhigh w=1u l=110u
XR2o r2n14 r2n15 vss rhigh w=1u l=110u
XR2p r2n15 r2n16 vss rhigh w=1u l=110u
XR2q r2n16 r2n17 vss rhigh w=1u l=110u
XR2r r2n17 r2n18 vss rhigh w=1u l=110u
XR2s r2n18 out   vss rhigh w=1u l=110u
XC2  sum  out cap_cmim w=13.21u l=13.21u  $ 0.26 pF, tau2 0.81 us with R2

* ---- estimated wire loads (remove when drawn)
CW1 cancel vss 40f
CW2 sum    vss 20f
CW3 out    vss 30f
.ends shaper
