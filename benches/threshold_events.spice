* =============================================================================
* threshold_events.spice    event shapes of the threshold search
* =============================================================================
* Written by tools/threshold_events.py; edit that script, not this file.
* Pass k: events at 2 and 22 us after k * 80 us, 14 passes.
Vslo shape_lo 0 pwl(0 0
+ 2.000u 0 2.005u 1 2.020u 1 2.025u 0 2.200u 0 2.300u 0 2.400u 0 2.500u 0 2.600u 0 2.700u 0
+ 2.800u 0 2.900u 0 3.000u 0 3.100u 0 3.200u 0 3.300u 0 3.400u 0 3.500u 0 3.600u 0 3.700u 0
+ 82.000u 0 82.005u 1 82.020u 1 82.025u 0 82.200u 0 82.300u 0 82.400u 0 82.500u 0 82.600u 0 82.700u 0
+ 82.800u 0 82.900u 0 83.000u 0 83.100u 0 83.200u 0 83.300u 0 83.400u 0 83.500u 0 83.600u 0 83.700u 0
+ 162.000u 0 162.005u 1 162.020u 1 162.025u 0 162.200u 0 162.300u 0 162.400u 0 162.500u 0 162.600u 0 162.700u 0
+ 162.800u 0 162.900u 0 163.000u 0 163.100u 0 163.200u 0 163.300u 0 163.400u 0 163.500u 0 163.600u 0 163.700u 0
+ 242.000u 0 242.005u 1 242.020u 1 242.025u 0 242.200u 0 242.300u 0 242.400u 0 242.500u 0 242.600u 0 242.700u 0
+ 242.800u 0 242.900u 0 243.000u 0 243.100u 0 243.200u 0 243.300u 0 243.400u 0 243.500u 0 243.600u 0 243.700u 0
+ 322.000u 0 322.005u 1 322.020u 1 322.025u 0 322.200u 0 322.300u 0 322.400u 0 322.500u 0 322.600u 0 322.700u 0
+ 322.800u 0 322.900u 0 323.000u 0 323.100u 0 323.200u 0 323.300u 0 323.400u 0 323.500u 0 323.600u 0 323.700u 0
+ 402.000u 0 402.005u 1 402.020u 1 402.025u 0 402.200u 0 402.300u 0 402.400u 0 402.500u 0 402.600u 0 402.700u 0
+ 402.800u 0 402.900u 0 403.000u 0 403.100u 0 403.200u 0 403.300u 0 403.400u 0 403.500u 0 403.600u 0 403.700u 0
+ 482.000u 0 482.005u 1 482.020u 1 482.025u 0 482.200u 0 482.300u 0 482.400u 0 482.500u 0 482.600u 0 482.700u 0
+ 482.800u 0 482.900u 0 483.000u 0 483.100u 0 483.200u 0 483.300u 0 483.400u 0 483.500u 0 483.600u 0 483.700u 0
+ 562.000u 0 562.005u 1 562.020u 1 562.025u 0 562.200u 0 562.300u 0 562.400u 0 562.500u 0 562.600u 0 562.700u 0
+ 562.800u 0 562.900u 0 563.000u 0 563.100u 0 563.200u 0 563.300u 0 563.400u 0 563.500u 0 563.600u 0 563.700u 0
+ 642.000u 0 642.005u 1 642.020u 1 642.025u 0 642.200u 0 642.300u 0 642.400u 0 642.500u 0 642.600u 0 642.700u 0
+ 642.800u 0 642.900u 0 643.000u 0 643.100u 0 643.200u 0 643.300u 0 643.400u 0 643.500u 0 643.600u 0 643.700u 0
+ 722.000u 0 722.005u 1 722.020u 1 722.025u 0 722.200u 0 722.300u 0 722.400u 0 722.500u 0 722.600u 0 722.700u 0
+ 722.800u 0 722.900u 0 723.000u 0 723.100u 0 723.200u 0 723.300u 0 723.400u 0 723.500u 0 723.600u 0 723.700u 0
+ 802.000u 0 802.005u 1 802.020u 1 802.025u 0 802.200u 0 802.300u 0 802.400u 0 802.500u 0 802.600u 0 802.700u 0
+ 802.800u 0 802.900u 0 803.000u 0 803.100u 0 803.200u 0 803.300u 0 803.400u 0 803.500u 0 803.600u 0 803.700u 0
+ 882.000u 0 882.005u 1 882.020u 1 882.025u 0 882.200u 0 882.300u 0 882.400u 0 882.500u 0 882.600u 0 882.700u 0
+ 882.800u 0 882.900u 0 883.000u 0 883.100u 0 883.200u 0 883.300u 0 883.400u 0 883.500u 0 883.600u 0 883.700u 0
+ 962.000u 0 962.005u 1 962.020u 1 962.025u 0 962.200u 0 962.300u 0 962.400u 0 962.500u 0 962.600u 0 962.700u 0
+ 962.800u 0 962.900u 0 963.000u 0 963.100u 0 963.200u 0 963.300u 0 963.400u 0 963.500u 0 963.600u 0 963.700u 0
+ 1042.000u 0 1042.005u 1 1042.020u 1 1042.025u 0 1042.200u 0 1042.300u 0 1042.400u 0 1042.500u 0 1042.600u 0 1042.700u 0
+ 1042.800u 0 1042.900u 0 1043.000u 0 1043.100u 0 1043.200u 0 1043.300u 0 1043.400u 0 1043.500u 0 1043.600u 0 1043.700u 0)
Vshi shape_hi 0 pwl(0 0
+ 22.000u 0 22.005u 1 22.020u 1 22.025u 0 22.200u 0 22.300u 0 22.400u 0 22.500u 0 22.600u 0 22.700u 0
+ 22.800u 0 22.900u 0 23.000u 0 23.100u 0 23.200u 0 23.300u 0 23.400u 0 23.500u 0 23.600u 0 23.700u 0
+ 102.000u 0 102.005u 1 102.020u 1 102.025u 0 102.200u 0 102.300u 0 102.400u 0 102.500u 0 102.600u 0 102.700u 0
+ 102.800u 0 102.900u 0 103.000u 0 103.100u 0 103.200u 0 103.300u 0 103.400u 0 103.500u 0 103.600u 0 103.700u 0
+ 182.000u 0 182.005u 1 182.020u 1 182.025u 0 182.200u 0 182.300u 0 182.400u 0 182.500u 0 182.600u 0 182.700u 0
+ 182.800u 0 182.900u 0 183.000u 0 183.100u 0 183.200u 0 183.300u 0 183.400u 0 183.500u 0 183.600u 0 183.700u 0
+ 262.000u 0 262.005u 1 262.020u 1 262.025u 0 262.200u 0 262.300u 0 262.400u 0 262.500u 0 262.600u 0 262.700u 0
+ 262.800u 0 262.900u 0 263.000u 0 263.100u 0 263.200u 0 263.300u 0 263.400u 0 263.500u 0 263.600u 0 263.700u 0
+ 342.000u 0 342.005u 1 342.020u 1 342.025u 0 342.200u 0 342.300u 0 342.400u 0 342.500u 0 342.600u 0 342.700u 0
+ 342.800u 0 342.900u 0 343.000u 0 343.100u 0 343.200u 0 343.300u 0 343.400u 0 343.500u 0 343.600u 0 343.700u 0
+ 422.000u 0 422.005u 1 422.020u 1 422.025u 0 422.200u 0 422.300u 0 422.400u 0 422.500u 0 422.600u 0 422.700u 0
+ 422.800u 0 422.900u 0 423.000u 0 423.100u 0 423.200u 0 423.300u 0 423.400u 0 423.500u 0 423.600u 0 423.700u 0
+ 502.000u 0 502.005u 1 502.020u 1 502.025u 0 502.200u 0 502.300u 0 502.400u 0 502.500u 0 502.600u 0 502.700u 0
+ 502.800u 0 502.900u 0 503.000u 0 503.100u 0 503.200u 0 503.300u 0 503.400u 0 503.500u 0 503.600u 0 503.700u 0
+ 582.000u 0 582.005u 1 582.020u 1 582.025u 0 582.200u 0 582.300u 0 582.400u 0 582.500u 0 582.600u 0 582.700u 0
+ 582.800u 0 582.900u 0 583.000u 0 583.100u 0 583.200u 0 583.300u 0 583.400u 0 583.500u 0 583.600u 0 583.700u 0
+ 662.000u 0 662.005u 1 662.020u 1 662.025u 0 662.200u 0 662.300u 0 662.400u 0 662.500u 0 662.600u 0 662.700u 0
+ 662.800u 0 662.900u 0 663.000u 0 663.100u 0 663.200u 0 663.300u 0 663.400u 0 663.500u 0 663.600u 0 663.700u 0
+ 742.000u 0 742.005u 1 742.020u 1 742.025u 0 742.200u 0 742.300u 0 742.400u 0 742.500u 0 742.600u 0 742.700u 0
+ 742.800u 0 742.900u 0 743.000u 0 743.100u 0 743.200u 0 743.300u 0 743.400u 0 743.500u 0 743.600u 0 743.700u 0
+ 822.000u 0 822.005u 1 822.020u 1 822.025u 0 822.200u 0 822.300u 0 822.400u 0 822.500u 0 822.600u 0 822.700u 0
+ 822.800u 0 822.900u 0 823.000u 0 823.100u 0 823.200u 0 823.300u 0 823.400u 0 823.500u 0 823.600u 0 823.700u 0
+ 902.000u 0 902.005u 1 902.020u 1 902.025u 0 902.200u 0 902.300u 0 902.400u 0 902.500u 0 902.600u 0 902.700u 0
+ 902.800u 0 902.900u 0 903.000u 0 903.100u 0 903.200u 0 903.300u 0 903.400u 0 903.500u 0 903.600u 0 903.700u 0
+ 982.000u 0 982.005u 1 982.020u 1 982.025u 0 982.200u 0 982.300u 0 982.400u 0 982.500u 0 982.600u 0 982.700u 0
+ 982.800u 0 982.900u 0 983.000u 0 983.100u 0 983.200u 0 983.300u 0 983.400u 0 983.500u 0 983.600u 0 983.700u 0
+ 1062.000u 0 1062.005u 1 1062.020u 1 1062.025u 0 1062.200u 0 1062.300u 0 1062.400u 0 1062.500u 0 1062.600u 0 1062.700u 0
+ 1062.800u 0 1062.900u 0 1063.000u 0 1063.100u 0 1063.200u 0 1063.300u 0 1063.400u 0 1063.500u 0 1063.600u 0 1063.700u 0)
