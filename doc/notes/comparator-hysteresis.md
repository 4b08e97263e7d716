# Comparator hysteresis from the SR latch load

The first haygm_comparator repeated its first decision at tt, 1.2 V, 27 C, and comparator.sp reported functional_ok = 0 for a +/-5 mV input that changed sign every 20 ns. The SR latch hung directly on latn and latp, and the load of a NAND input depends on the latch state, which made the node that won last time the lighter one and gave a hysteresis above 5 mV. Each latch output now drives two small inverters in front of the SR latch, so latn and latp see equal loads in every state. After the change comparator.sp reports functional_ok = 1 and t_decide_ns = 0.56 at tt and 0.92 at ss, 1.08 V, -40 C.
