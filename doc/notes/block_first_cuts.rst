=====================================
Design failures met in the first cuts
=====================================

1. Bias
=======

The first start-up pull-up gave 2.3 uA, so the pull-down could only bring the
start node to 1.6 V and the start device kept feeding 0.16 uA into the core.
ib_pre then moved from 14.4 uA to 19.7 uA between 2.7 V and 3.3 V. Three
0.3/20 um PMOS in series now pull up with about 0.5 uA and a 4/1 um NMOS pulls
the node to about 5 mV. With the leak gone the core fell to 1.45 uA a branch,
because its NMOS sit in moderate inversion, and the rhigh resistor was
shortened from 44 um to 35.5 um.

2. Gain stage
=============

The first cut drew 125 uA. The half-size bias mirror gives 5.6 uA instead of
5 uA because its drain sits 1.75 V above its diode, so the second-stage source
and the tail were reduced by one unit each (114 uA). With Cc = 1 pF the GBW was
26 MHz, and 0.86 pF gives 28.8 MHz with 71 degrees left at fast.

The shaped peak of a 0.2 V step is 1.60 to 1.65 V instead of 1.40 V. With
ideal resistors of the same values it is 1.43 V, so most of the excess comes
from the distributed capacitance of the 19 rhigh units of R2, and one
w = 1 um, l = 120 um unit measures 177.6 kOhm rather than 163 kOhm. R1 and R2
must be resized before the gain row is judged.

Fix: R2 stayed 19 units. In the whole channel range A came out at 3.24
mV/fC at typical, and 3.60 once the reset gate line was held; R1 was then
made 124 um to centre it near 3.5 mV/fC (linearity.rst, section 3). With
the simulated unit the time constants are 0.81 us (R2 C2) and 0.84 us
(Cd with R1 || Rz) instead of 0.75 us; the recovery rows are met with them.

3. Comparator
=============

Pairs sized with 5 mV um gave 2.8 mV offset sigma at VDD - 0.4 V in a 38-sample
run with the kit's mismatch models. The kit's hv NMOS figure is closer to
7 mV um a device. The NMOS pair went to 60/2 um, the fold mirrors to 4/10 um and
the second-stage mirror to 2/8 um, which gives 1.3 mV at worst. In a .control
block `>` and `<` are redirections, so the bench compares with gt and lt.
