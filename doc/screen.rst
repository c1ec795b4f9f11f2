Production droop screen
=======================

The kit's models show almost no leakage into HOLD, so the simulated droop is the pedestal
with about 1 fA of junction leakage. That leakage is the reverse current of the one junction
on HOLD that the guard does not bootstrap, the HOLD-side n+ of S2's nMOS half, which sits in
the substrate at 1.2 V. Leakage in silicon is left to this screen, which reads
the held voltage on ATEST in TM=10 (GUARD follows HOLD and the mux passes GUARD to ATEST) and
fails a part whose hold leaks. The guard's offset, which the input's draw sets, drops out of
the difference when both readings use the same input.

Rule
----

1. The part is tested at 70 C, the top of the specified range.
2. TM=10 is entered and the first reading V1 is taken 8 ms after S2 opens. The second
   reading V2 is taken 224 ms after V1, so both fall inside the same 256-cycle hold. Both
   readings are taken with the same input.
3. The leakage droop over a normal hold is ``|V2 - V1| * 32 / (t2 - t1)``, with the times in
   ms (32/224 at the nominal times).
4. The pedestal allowance of 50 uV (the pedestal budget of the hold core) is added.
5. The part passes when the sum is at most 500 uV, the specification's droop limit.

The screen runs with CKSEL low and CLK at 1 kHz. On the internal timer the TM=10 hold lasts
256 cycles of the oscillator, 205 to 341 ms over its frequency range, so the second reading can
fall after the next refresh, and the tester cannot see when S2 opens.

A part meant for a longer refresh interval is judged over its own hold: ``--hold 264`` scales
the leakage droop of step 3 to 264 ms in place of 32 ms (the 264-cycle interval on CLK), and
``--hold 352`` to the longest hold of that interval on the internal timer, at the oscillator's
floor of 0.75 kHz. The pedestal allowance and the limit stay as they are.

Where the tester cannot heat the part, the readings are taken at 27 C and the leakage droop
of step 3 is multiplied by 19.7 before step 4. That factor assumes that junction leakage
doubles every 10 C from 27 to 70 C.

Example: a part that leaks 60 fA out of the 40 pF hold at 27 C leaks about 1.2 pA at 70 C.
Read at 70 C it falls 1.2 pA x 224 ms / 40 pF = 6.7 mV between the readings. Scaled to 32 ms
that is 0.96 mV, and with the allowance 1.01 mV, so the part fails. Read at 27 C without the
factor it would have shown 0.05 mV and passed.

Running it
----------

``make screen START=a.csv END=b.csv`` (or ``python3 -m screen a.csv b.csv``) prints one line a
part with its droop scaled to 32 ms at 70 C and pass or FAIL, then a count. ``HOLD=264`` (or
``--hold 264``) scales to another hold. It exits with 0
when every part passes, 1 when a part fails, and 2 with an error and no verdict when a file is
missing or garbled, when a part is in one file only, when the readings are not 8 ms and
224 ms (within 1 ms) after S2 opens, for example because the two files are swapped, or when a
reading was taken neither at 70 C nor at 27 C (within 3 C). A number that is not finite (nan
or inf) or an ATEST reading outside its window also stops the screen with no verdict.

File format
-----------

Each file holds one reading a part, in CSV with this first line:

========================= ========================================================
Column                    Meaning
========================= ========================================================
part                      the part's name, once in each file
temperature_c             tester temperature in C, 70 or 27
time_ms                   time of the reading after S2 opens, in ms (8 and 232)
atest_v                   ATEST in V, read with an input that draws under 5 nA,
                          from 0.6 to 1.8 V
========================= ========================================================

The ATEST window holds a working part at any trim code (the 64 codes span about 1.12 to
1.27 V at tt) and a hold that has drooped by up to 0.6 V, while a reading in mV or in kV
lies a factor of 1000 outside it. A part whose hold has fallen below 0.6 V therefore gets
no verdict in place of FAIL, and it does not pass either.

For example::

   part,temperature_c,time_ms,atest_v
   A1,70,8.0,1.2004000

The tests in tests/test_screen.py run the screen on the files of tests/cases/screen.
