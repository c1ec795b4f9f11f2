Production droop screen
=======================

The screen is not built yet. This page fixes the rule that it will implement, so that a
part whose hold leaks in silicon cannot pass on a reading taken cold or over the wrong time.

The kit's models show almost no leakage into HOLD, so the simulated droop is the pedestal
alone. Leakage is left to the screen, which reads the held voltage on ATEST in TM=10 (GUARD
follows HOLD and the mux passes GUARD to ATEST). The guard's offset is the same in both
readings, so it drops out of their difference.

Rule
----

1. The part is tested at 70 C, the top of the specified range.
2. TM=10 is entered and the first reading V1 is taken 8 ms after S2 opens. The second
   reading V2 is taken 224 ms after V1, so both fall inside the same 256-cycle hold.
3. The leakage droop over a normal hold is ``|V2 - V1| * 32 / 224``.
4. The pedestal allowance of 50 uV (the pedestal budget of the hold core) is added.
5. The part passes when the sum is at most 500 uV, the specification's droop limit.

Where the tester cannot heat the part, the leakage droop of step 3 is multiplied by 19.7
before step 4. That factor assumes junction leakage doubles every 10 C from 27 C to 70 C.

Example: a part with 60 fA into 40 pF read at 70 C droops 1.2 pA x 224 ms / 40 pF = 6.7 mV
between the readings (leakage about twenty times higher than at 27 C). Scaled to 32 ms that is
0.96 mV, and with the allowance 1.01 mV, so the part fails. Read at 27 C without the factor it
would have shown 0.05 mV and passed.

``make screen START=a.csv END=b.csv`` will take the two readings of each part from the tester's
files and print one pass or fail line a part. A missing or garbled file, or readings swapped in
order, must fail.
