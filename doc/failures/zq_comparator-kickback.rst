ZQ comparator kickback on zq_mid
================================

The first decision deck of the zq bench at tt (schematic, rzq 1 kohm) showed zq_mid at 0.373 V before the strobe while rzq sat at 0.57 V. The replica's midpoint select had its pass-gate controls swapped, so zq_mid followed the pull-down node in the pull-up phase. The same run showed the comparator's kickback: with the input pair's gates on zq_mid directly, zq_mid fell from 0.373 to 0.24 V within 25 ps of the strobe, because behind the pass gate it has only a few fF, while ref, on the bench's 1 pF, moved by 0.4 mV. The comparator decided low with zq_mid 23 mV above ref.

The pass gates were rewired. Both comparator inputs now pass through an equal filter of 2 kohm and 100 fF (res_scale and cap_scale apply) before the gates, so the kickback is a common step on the two 100 fF capacitors and the impedances outside do not turn it into an offset. The filter's 0.2 ns time constant is 13 times shorter than the logic's settle wait of two core cycles.
