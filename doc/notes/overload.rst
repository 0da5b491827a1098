==========================================
Dead time after overloads, full-scale rate
==========================================

1. Design
=========

The reset units work in weak inversion. Near the baseline each one is a
conductance, but once its drain moves a few Ut from its source it carries a
fixed current, so a large step at PRE comes back along a ramp and not along
the decay constant. The pole-zero units see the same step scaled and
cancel it at OUT, so OUT recovers within its 1 % in 10 us, while PRE can
stay away from its baseline for hundreds of microseconds. The channel is
dead for small events while PRE is off: in range B a 10 fC event moves PRE
by 50 mV, and a preamplifier that has not come back out of saturation
loses it.

The bench benches/overload.spice (`make overload`, outside CI) gives range
B 100 fC at 5 us and 400 fC at 2 ms. The dead time after each is the time
from the event until PRE stays within 20 mV of its baseline and OUT within
35 mV of its own, a tenth of the 350 mV of a 10 fC event in range B. In
range A it gives 400 fC and takes PRE's slope from 3 to 4 us after the
event, while the units are saturated. That slope times the 2 pF of range A
feedback is the reset's large-signal current, and that current over 400 fC
is the highest mean rate of full-scale events that the reset can carry
before PRE walks off its baseline. The bench also prints the time until PRE
in range A is back within 1 mV.

2. Results
==========

The table gives the figures of single runs of the bench on the whole
channel with the extracted core, nominal, one per corner. Those runs took
the core with its parallel fingers merged (tools/merge_fingers.py) and the
comparator with 50 fF more on its hysteresis sink node, neither of which
landed; `make overload` reruns the bench on the landed netlist. The typical and
slow runs took time steps of up to 2 us. At fast that run stopped with
'timestep too small' 1.8 us after the 100 fC event, which drives OUT into
the gain stage's upper limit, and the bench now takes steps of up to
0.5 us; the fast figures come from that version.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dead time after 100 fC, range B
     - Dead time after 400 fC, range B
     - Reset current, range A
     - Full-scale rate, range A
     - PRE back within 1 mV, range A
   * - typical
     - 296 us
     - 1505 us
     - 2.69 nA
     - 6.7 kHz
     - 197 us
   * - slow
     - 626 us
     - 2861 us
     - 1.00 nA
     - 2.5 kHz
     - 444 us
   * - fast
     - 155 us
     - 698 us
     - 6.35 nA
     - 15.9 kHz
     - 98 us

The slow corner sets the figures to state: the channel is dead for small
events for about 0.63 ms after 100 fC and 2.9 ms after 400 fC in range B,
and range A carries full-scale events at up to about 2.5 kHz on average.
Both scale with the reset units' current, which follows the PTAT bias and
rhigh.
