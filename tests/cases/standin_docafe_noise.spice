* =============================================================================
* standin_docafe_noise.spice    channel stand-in for the noise bench test
* =============================================================================
* Not a circuit of the product. OUT follows wave_a or wave_b as in
* standin_docafe.spice plus the noise of one rhigh resistor (R1 of the
* shaper) across standin_c1, whose integral is close to kT/C. Every other
* device that the noise bench names is present with all its pins on ground,
* so it adds exactly nothing.
.global wave_a wave_b
.subckt docafe in out disc_lo disc_hi vth_lo vth_hi vref settle range_b vdd vss
Rin   in  vref 1k
Vpre  pre vss  0.9
Vvg   vg  vss  1
Xpre  vref standin_noise_preamp
Xrst  vg   standin_noise_reset
Xsh   r1n  standin_noise_shaper
Xbias standin_noise_bias
Bsig  sig vss  V = v(wave_a) + u(v(range_b) - 1.65) * (v(wave_b) - v(wave_a))
Eout  out sig  r1n vss 1
Rlo   disc_lo vss 1k
Rhi   disc_hi vss 1k
.ends docafe

.subckt standin_noise_preamp vref
Rf    vref vrf 1
Rl    vrf  0   1g
XM1   0 0 0 0 sg13_hv_pmos w=1u l=1u
XM2   0 0 0 0 sg13_hv_pmos w=1u l=1u
XMN1  0 0 0 0 sg13_hv_nmos w=1u l=1u
XMN2  0 0 0 0 sg13_hv_nmos w=1u l=1u
XMFR  0 0 0 0 sg13_hv_nmos w=1u l=1u
.ends standin_noise_preamp

.subckt standin_noise_reset vg
Rq    vg    vgref 1
Rl    vgref 0     1g
Vs    sint  0     1
XMFB  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMFA  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMSO  0 0 0 0 sg13_hv_nmos w=1u l=1u
XMSL  0 0 0 0 sg13_hv_nmos w=1u l=1u
XMSK  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMSI  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMSJ  0 0 0 0 sg13_hv_nmos w=1u l=1u
XRSK  0 0 0 rhigh w=1u l=10u
.ends standin_noise_reset

.subckt standin_noise_shaper r1n
XR1   r1n 0 0 rhigh w=1u l={standin_r1_l}
C1    r1n 0 {standin_c1}
XMZ   0 0 0 0 sg13_hv_pmos w=1u l=1u
.ends standin_noise_shaper

.subckt standin_noise_bias
XMP1  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMP2  0 0 0 0 sg13_hv_pmos w=1u l=1u
XMN1  0 0 0 0 sg13_hv_nmos w=1u l=1u
XMN2  0 0 0 0 sg13_hv_nmos w=1u l=1u
.ends standin_noise_bias
