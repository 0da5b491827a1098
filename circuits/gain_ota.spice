* =============================================================================
* gain_ota.spice    two-stage Miller gain stage
* =============================================================================

.subckt gain_ota inp inn out ibias vdd vss

* ---- bias
XMB1  ibias ibias vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1 m=2   $ diode for 10 uA, gm/ID 8, long L for mirror accuracy
XMB2  pbias ibias vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1 m=1   $ half of ibias to save supply current
XMB3  pbias pbias vdd   vdd   sg13_hv_pmos w=4u   l=0.6u ng=1 m=3   $ PMOS diode, gm/ID 12 unit of the PMOS mirror

* ---- input stage
XMT   tail  pbias vdd   vdd   sg13_hv_pmos w=4u   l=0.6u ng=1 m=13  $ tail 24 uA, gm/ID 12 for headroom at slow
XM1   left  inn   tail  tail  sg13_hv_pmos w=112u l=1u   ng=8       $ gm/ID 16, W*L 112 um2 for 0.5 mV sigma
XM2   first inp   tail  tail  sg13_hv_pmos w=112u l=1u   ng=8       $ matched to XM1
XM3   left  left  vss   vss   sg13_hv_nmos w=30u  l=2u   ng=4       $ gm/ID 12, W*L 60 um2 for 0.5 mV sigma referred to input
XM4   first left  vss   vss   sg13_hv_nmos w=30u  l=2u   ng=4       $ matched to XM3

* ---- output stage
XM6   out   first vss   vss   sg13_hv_nmos w=112u l=1u   ng=8       $ gm/ID 14 for 1 mS at 75 uA, Vgs equal to XM3
XM7   out   pbias vdd   vdd   sg13_hv_pmos w=4u   l=0.6u ng=1 m=40  $ 75 uA, gm/ID 12 keeps Vdsat near 0.2 V at 3x bias

* ---- Miller compensation
XRZ   first zc    vss         rhigh    w=1u  l=2u                   $ about 3 kOhm, puts the zero near the second pole
XCC   zc    out               cap_cmim w=24u l=24u                  $ 0.86 pF for 30 MHz with gm1 190 uS

* ---- estimated wire loads (remove when drawn)
CW1   tail  vss   10f
CW2   left  vss   5f
CW3   first vss   10f
CW4   out   vss   20f
CW5   pbias vss   10f

.ends gain_ota
