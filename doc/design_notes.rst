Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures name the run
that gave them. All are schematic runs unless said otherwise.

Core zero-TC point
------------------

Before anything else was sized, the Kuijk core was run alone at tt and code 16 over 0 to 70 C
(``signoff sim signoff/lithe.toml coretc --corner tt``). The plain core, closed by an ideal
loop in the testbench, has its zero-TC point at 34.07 C and 1.0430 V, with a slope of
3.05 uV/C at 27 C. The divider above the top node was set to a gain of 1.1505 (Ra 153 kOhm,
Rb 1 MOhm), so the finished cell has its zero-TC point at 34.07 C and 1.2007 V at VBG, inside
27 +- 10 C and well inside the trim range (1160.7 mV at code 0 to 1237.9 mV at code 31).
At fast_hot the cell's zero-TC point moves to 6.2 C (1.1968 V). At slow_cold the plain core has
no zero-TC point between 0 and 70 C (slope 22 uV/C at 27 C), and the coretc run stops there on
purpose. The one trim at 27 C takes out most of that slope, as the tc runs show.

Bandgap
-------

Input pair offset.
   The first input pair (30u/20u) ran in strong inversion against a mirror with a gm ratio of
   0.7, which gave about 0.8 mV sigma. A weak-inversion pair with a mirror at 0.3 V overdrive
   brought it to 0.14 mV sigma (20 seeds, MOS mismatch only, scratch run).

Pair headroom at fast_hot.
   With the pair's body tied to its source, the pair had only 0.15 V of drain-source voltage
   at fast_hot and its offset jumped to 142 uV. The body now goes to VDD, which raises the tail
   by about 0.5 V, and the offset drift is under 8 uV.

Divider current in R2.
   Ra carries the core current as well as its own, so it adds PTAT resistance rather than a
   pure gain. R2 is shortened by 2 Ra / G and the zero-TC point is tuned in the coretc run on
   the cell itself.

Flicker noise.
   The first 900 um2 pair gave 15 uV/sqrt(Hz) at 1 Hz. Four times the area gave 7.8, but the
   lower mirror pole cut the margin at fast_hot to 56 degrees. A 400 kOhm nulling resistor
   brought it back to 67 degrees.

Zero state of the ideal loop.
   The ideal loop of the coretc testbench had a zero-current solution, where the npn13G2
   self-heating model returned NaN and the operating point failed. The testbench amplifier now
   rests at 0.75 V with no input, so no zero state exists.

Slow settling tail.
   VBG settled with a tail of time constant Rs Ch, because the loop gain is low near 1 kHz.
   Cutting Cc from 6 pF to 3 pF took bgstart from 0.22 ms to 0.12 ms.

Bias, guard and buffer
----------------------

Bias zero state.
   The operating point can land on the bias's zero state, because its start-up node has no DC
   pull-up. Every DC and AC testbench checks a supply current and stops if it is too low.

Bias start with EN already high.
   With EN high while VDD ramps, the bias did not start at slow_cold, since the start-up node
   is only charged while EN is low. A 96 fF cap_cmim from VDD to the start-up node fixed it.
   It now starts at all three corners with 100 us and 10 ms supply ramps.

Guard bias unconnected.
   The guard's IB port was left open because the internal net had another name, so the guard
   drew no current. The net was renamed to IB.

Buffer margin at 200 pF.
   The first compensation gave 49 degrees at 200 pF. A larger nulling resistor fixed it, once
   we noticed that the rppd length is (b+1) l in the kit's model. Longer mirror devices, tried
   for noise, cost 2 to 10 degrees, so the mirror is narrow and long.

Sequencer and level shifter
---------------------------

Vector bit order in d_cosim.
   d_cosim puts the first node of its list on the most significant bit of a Verilog vector.
   The wrapper declares its vectors ``[0:8]`` and ``[0:23]``, so bit i is the i-th node.

Clock through an unknown level.
   An adc_bridge with separate low and high thresholds can pass an unknown level on a CLK edge,
   which Verilog counts as two edges. Both thresholds are set to VDDL/2.

Cosim CPU time.
   A 2 us step made 70 ms of seqtest take about 2 minutes. The testbench runs with a 20 us step,
   which gives the same figures in about 26 s.

Level shifter skew.
   OUT leads OUTB by about 4.5 ns, because the node pulled up through the weak pMOS lags the
   node pulled down. It is left as it is, far inside the half-cycle gaps between events.

Whole circuit
-------------

Cosim time reversal at EN.
   When EN rises, every line and every block switches at once, and ngspice rejects a step
   after Icarus has already advanced, which Icarus reports as a time reversal of 0.85 ns. Icarus
   cannot step back. Since every sequencer event is on a CLK edge and at least half a cycle
   apart, a shift of a few ns moves no switch. The command testbenches tolerate reversals of up
   to 10 ns, print each as a note, and fail on a larger one.

Droop testbench tolerance.
   With abstol at 1e-15 the droop testbench took over ten minutes of CPU. Only reltol and vntol
   are tightened now (1e-5 and 1e-7), and at tt, 70 C, the droop is 39 uV with reltol at 1e-4,
   1e-5 and 1e-6 alike, in about 5 s.

TC testbench vectors.
   A control-block loop of operating points lost its vectors at each new analysis, since ngspice
   keeps them in the plot of the analysis that made them. The trim search is now one DC sweep
   of a code voltage that drives the trim lines, and the chosen code is carried to the
   temperature sweep in a control variable.

Droop testbench sanity check.
   The droop testbench stopped with an error when HOLD ended below 1.0 V, so a hold that
   charged and then drooped by 0.4 V (the S2 pMOS gate on S2 in place of S2B, tt, 70 C) gave
   no figure at all. The check now reads HOLD just before S2 opens, and any later loss is
   printed as droop and judged: 418269 uV for that wiring, 39 uV for the design
   (``signoff sim signoff/lithe.toml droop --corner tt``).

TM=10 shift counted the refresh's own transients.
   The tm10 figure first took the largest move of HOLD from the mode change up to the next
   S2 closing and after the last S2 opening, and compared each refresh with VBG alone. At
   fast_hot its five cases read 95 to 106 uV against the 100 uV of the tm10_hold_shift row,
   yet in the case that enters mid-hold the TM=10 refresh leaves HOLD only 7 uV from VBG
   (``signoff sim signoff/lithe.toml tm10 --corner fast_hot``). Almost all of it was the
   transient that every refresh puts on HOLD when BG_EN rises (+110 uV) and falls
   (-95 uV), which dies away within about 5 ms and is there in a TM=00 run as well. It reaches
   VOUT and is judged by the refresh_step row; it is not caused by the mode entry. The
   figure now judges HOLD from the change to the next BG_EN rising edge, each refresh's error
   less that of a normal refresh in a TM=00 reference run at the same corner, and HOLD at the
   end of the run, 5.5 ms after BG_EN last falls, against HOLD after the last S2 opening.
   The source of the BG_EN-edge transient has not been traced yet.

Trim range under mismatch (open).
   Ten fixed-seed mismatch samples of the tc bench at tt
   (``signoff sim signoff/lithe.toml tc --corner tt --samples 10``) chose trim codes from 0
   to 24, and two samples sat at code 0. One of them still reads 1.2127 V at 27 C, 12.7 mV
   from 1.200 V, so the trim range of about +-38 mV does not cover the core's spread (about
   9 codes, or 22 mV, sigma). Its TC is 34 ppm/C, inside the tc_mismatch row. The source of the
   spread has not been analysed yet; the mismatch runs of the whole circuit come next.
