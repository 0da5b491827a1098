* =============================================================================
* threshold_events.spice    event shapes of the threshold search
* =============================================================================
* Written by tools/threshold_events.py; edit that script, not this file.
* Pass k: events at 2 and 14 us after k * 66 us, 14 passes.
Vslo shape_lo 0 pwl(0 0
+ 2.000u 0 2.005u 1 2.020u 1 2.025u 0 2.200u 0 2.300u 0 2.400u 0 2.500u 0 2.600u 0 2.700u 0
+ 2.800u 0 2.900u 0 3.000u 0 3.100u 0 3.200u 0 3.300u 0 3.400u 0 3.500u 0 3.600u 0 3.700u 0
+ 68.000u 0 68.005u 1 68.020u 1 68.025u 0 68.200u 0 68.300u 0 68.400u 0 68.500u 0 68.600u 0 68.700u 0
+ 68.800u 0 68.900u 0 69.000u 0 69.100u 0 69.200u 0 69.300u 0 69.400u 0 69.500u 0 69.600u 0 69.700u 0
+ 134.000u 0 134.005u 1 134.020u 1 134.025u 0 134.200u 0 134.300u 0 134.400u 0 134.500u 0 134.600u 0 134.700u 0
+ 134.800u 0 134.900u 0 135.000u 0 135.100u 0 135.200u 0 135.300u 0 135.400u 0 135.500u 0 135.600u 0 135.700u 0
+ 200.000u 0 200.005u 1 200.020u 1 200.025u 0 200.200u 0 200.300u 0 200.400u 0 200.500u 0 200.600u 0 200.700u 0
+ 200.800u 0 200.900u 0 201.000u 0 201.100u 0 201.200u 0 201.300u 0 201.400u 0 201.500u 0 201.600u 0 201.700u 0
+ 266.000u 0 266.005u 1 266.020u 1 266.025u 0 266.200u 0 266.300u 0 266.400u 0 266.500u 0 266.600u 0 266.700u 0
+ 266.800u 0 266.900u 0 267.000u 0 267.100u 0 267.200u 0 267.300u 0 267.400u 0 267.500u 0 267.600u 0 267.700u 0
+ 332.000u 0 332.005u 1 332.020u 1 332.025u 0 332.200u 0 332.300u 0 332.400u 0 332.500u 0 332.600u 0 332.700u 0
+ 332.800u 0 332.900u 0 333.000u 0 333.100u 0 333.200u 0 333.300u 0 333.400u 0 333.500u 0 333.600u 0 333.700u 0
+ 398.000u 0 398.005u 1 398.020u 1 398.025u 0 398.200u 0 398.300u 0 398.400u 0 398.500u 0 398.600u 0 398.700u 0
+ 398.800u 0 398.900u 0 399.000u 0 399.100u 0 399.200u 0 399.300u 0 399.400u 0 399.500u 0 399.600u 0 399.700u 0
+ 464.000u 0 464.005u 1 464.020u 1 464.025u 0 464.200u 0 464.300u 0 464.400u 0 464.500u 0 464.600u 0 464.700u 0
+ 464.800u 0 464.900u 0 465.000u 0 465.100u 0 465.200u 0 465.300u 0 465.400u 0 465.500u 0 465.600u 0 465.700u 0
+ 530.000u 0 530.005u 1 530.020u 1 530.025u 0 530.200u 0 530.300u 0 530.400u 0 530.500u 0 530.600u 0 530.700u 0
+ 530.800u 0 530.900u 0 531.000u 0 531.100u 0 531.200u 0 531.300u 0 531.400u 0 531.500u 0 531.600u 0 531.700u 0
+ 596.000u 0 596.005u 1 596.020u 1 596.025u 0 596.200u 0 596.300u 0 596.400u 0 596.500u 0 596.600u 0 596.700u 0
+ 596.800u 0 596.900u 0 597.000u 0 597.100u 0 597.200u 0 597.300u 0 597.400u 0 597.500u 0 597.600u 0 597.700u 0
+ 662.000u 0 662.005u 1 662.020u 1 662.025u 0 662.200u 0 662.300u 0 662.400u 0 662.500u 0 662.600u 0 662.700u 0
+ 662.800u 0 662.900u 0 663.000u 0 663.100u 0 663.200u 0 663.300u 0 663.400u 0 663.500u 0 663.600u 0 663.700u 0
+ 728.000u 0 728.005u 1 728.020u 1 728.025u 0 728.200u 0 728.300u 0 728.400u 0 728.500u 0 728.600u 0 728.700u 0
+ 728.800u 0 728.900u 0 729.000u 0 729.100u 0 729.200u 0 729.300u 0 729.400u 0 729.500u 0 729.600u 0 729.700u 0
+ 794.000u 0 794.005u 1 794.020u 1 794.025u 0 794.200u 0 794.300u 0 794.400u 0 794.500u 0 794.600u 0 794.700u 0
+ 794.800u 0 794.900u 0 795.000u 0 795.100u 0 795.200u 0 795.300u 0 795.400u 0 795.500u 0 795.600u 0 795.700u 0
+ 860.000u 0 860.005u 1 860.020u 1 860.025u 0 860.200u 0 860.300u 0 860.400u 0 860.500u 0 860.600u 0 860.700u 0
+ 860.800u 0 860.900u 0 861.000u 0 861.100u 0 861.200u 0 861.300u 0 861.400u 0 861.500u 0 861.600u 0 861.700u 0)
Vshi shape_hi 0 pwl(0 0
+ 14.000u 0 14.005u 1 14.020u 1 14.025u 0 14.200u 0 14.300u 0 14.400u 0 14.500u 0 14.600u 0 14.700u 0
+ 14.800u 0 14.900u 0 15.000u 0 15.100u 0 15.200u 0 15.300u 0 15.400u 0 15.500u 0 15.600u 0 15.700u 0
+ 80.000u 0 80.005u 1 80.020u 1 80.025u 0 80.200u 0 80.300u 0 80.400u 0 80.500u 0 80.600u 0 80.700u 0
+ 80.800u 0 80.900u 0 81.000u 0 81.100u 0 81.200u 0 81.300u 0 81.400u 0 81.500u 0 81.600u 0 81.700u 0
+ 146.000u 0 146.005u 1 146.020u 1 146.025u 0 146.200u 0 146.300u 0 146.400u 0 146.500u 0 146.600u 0 146.700u 0
+ 146.800u 0 146.900u 0 147.000u 0 147.100u 0 147.200u 0 147.300u 0 147.400u 0 147.500u 0 147.600u 0 147.700u 0
+ 212.000u 0 212.005u 1 212.020u 1 212.025u 0 212.200u 0 212.300u 0 212.400u 0 212.500u 0 212.600u 0 212.700u 0
+ 212.800u 0 212.900u 0 213.000u 0 213.100u 0 213.200u 0 213.300u 0 213.400u 0 213.500u 0 213.600u 0 213.700u 0
+ 278.000u 0 278.005u 1 278.020u 1 278.025u 0 278.200u 0 278.300u 0 278.400u 0 278.500u 0 278.600u 0 278.700u 0
+ 278.800u 0 278.900u 0 279.000u 0 279.100u 0 279.200u 0 279.300u 0 279.400u 0 279.500u 0 279.600u 0 279.700u 0
+ 344.000u 0 344.005u 1 344.020u 1 344.025u 0 344.200u 0 344.300u 0 344.400u 0 344.500u 0 344.600u 0 344.700u 0
+ 344.800u 0 344.900u 0 345.000u 0 345.100u 0 345.200u 0 345.300u 0 345.400u 0 345.500u 0 345.600u 0 345.700u 0
+ 410.000u 0 410.005u 1 410.020u 1 410.025u 0 410.200u 0 410.300u 0 410.400u 0 410.500u 0 410.600u 0 410.700u 0
+ 410.800u 0 410.900u 0 411.000u 0 411.100u 0 411.200u 0 411.300u 0 411.400u 0 411.500u 0 411.600u 0 411.700u 0
+ 476.000u 0 476.005u 1 476.020u 1 476.025u 0 476.200u 0 476.300u 0 476.400u 0 476.500u 0 476.600u 0 476.700u 0
+ 476.800u 0 476.900u 0 477.000u 0 477.100u 0 477.200u 0 477.300u 0 477.400u 0 477.500u 0 477.600u 0 477.700u 0
+ 542.000u 0 542.005u 1 542.020u 1 542.025u 0 542.200u 0 542.300u 0 542.400u 0 542.500u 0 542.600u 0 542.700u 0
+ 542.800u 0 542.900u 0 543.000u 0 543.100u 0 543.200u 0 543.300u 0 543.400u 0 543.500u 0 543.600u 0 543.700u 0
+ 608.000u 0 608.005u 1 608.020u 1 608.025u 0 608.200u 0 608.300u 0 608.400u 0 608.500u 0 608.600u 0 608.700u 0
+ 608.800u 0 608.900u 0 609.000u 0 609.100u 0 609.200u 0 609.300u 0 609.400u 0 609.500u 0 609.600u 0 609.700u 0
+ 674.000u 0 674.005u 1 674.020u 1 674.025u 0 674.200u 0 674.300u 0 674.400u 0 674.500u 0 674.600u 0 674.700u 0
+ 674.800u 0 674.900u 0 675.000u 0 675.100u 0 675.200u 0 675.300u 0 675.400u 0 675.500u 0 675.600u 0 675.700u 0
+ 740.000u 0 740.005u 1 740.020u 1 740.025u 0 740.200u 0 740.300u 0 740.400u 0 740.500u 0 740.600u 0 740.700u 0
+ 740.800u 0 740.900u 0 741.000u 0 741.100u 0 741.200u 0 741.300u 0 741.400u 0 741.500u 0 741.600u 0 741.700u 0
+ 806.000u 0 806.005u 1 806.020u 1 806.025u 0 806.200u 0 806.300u 0 806.400u 0 806.500u 0 806.600u 0 806.700u 0
+ 806.800u 0 806.900u 0 807.000u 0 807.100u 0 807.200u 0 807.300u 0 807.400u 0 807.500u 0 807.600u 0 807.700u 0
+ 872.000u 0 872.005u 1 872.020u 1 872.025u 0 872.200u 0 872.300u 0 872.400u 0 872.500u 0 872.600u 0 872.700u 0
+ 872.800u 0 872.900u 0 873.000u 0 873.100u 0 873.200u 0 873.300u 0 873.400u 0 873.500u 0 873.600u 0 873.700u 0)
