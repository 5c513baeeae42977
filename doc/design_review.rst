Design review
=============

The plan of the DQ slice was reviewed before design work by reviewers who had
no part in it and read only the requirements and the plan. Each finding below
was worked as a concrete failing case, and the plan was fixed. No limit was
eased. The last column names the test or run that covers the finding and says
whether it exists yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The ballast spreads from 1.19 kohm (ff_cold) to 1.74 kohm (ss_hot)
       while the devices spread twofold. At ff_cold the analog control alone
       drops about 0.47 V on the control device with 0.5 V of overdrive, so
       the unit is 50 ohm only at VDD/2 and far from it elsewhere.
     - Serious
     - A 3-bit coarse code (zcu, zcd) switches binary-weighted fingers of
       the control device, and the fine DAC trims about 10%. Impedance is
       judged as V/I at three pad levels.
     - ``make dr1`` prints V/I at the three levels over every coarse code
       (exists, typical corner). The zcal bench at every corner and the
       recorded sweep over process, resistor corner, temperature and supply
       are still to come.
   * - DR2
     - A calibration switch from the terminated pad to the vref tap pulls
       vref to a few millivolts, and the trim runs to an end code.
     - Serious
     - The slicer has a 2:1 input selector that opens the pad path while cal
       is asserted. ODT stays on during trim.
     - ``make dr2`` (exists, run at tt): vref stays at 0.450 V and the trim
       codes equal the isolated ones, but vref moves 1.72 mV peak against
       1 mV from the slicers' kickback (open). Not run at ss_cold yet.
   * - DR3
     - A 2% duty-cycle error uses 20 ps of a 10 ps line, and the jitter
       budget sums to exactly 11% UI with no line for pad rise and fall skew
       or for ss_cold being slower than ss_hot.
     - Serious
     - Duty-cycle error at most 1% at both slow corners, every predriver node
       below 100 ps at ss_hot and ss_cold, 45 ps in all.
     - txclk duty-cycle bench (exists). The txdj bench at ss_hot and ss_cold
       is still to come.
   * - DR4
     - Codes trained against the DRAM far end (vref near 0.37 V, strobe
       edge-aligned) put the loopback lane's threshold 53 to 89 mV low and
       its sampling point on the data edges.
     - Serious
     - The model is set up as the run that uses its codes. The lane gets
       codes trained in loopback.
     - Logic bench in loopback and with the DRAM far end at ss_hot, still to
       come with the logic and the model.
   * - DR5
     - 31 steps over 500 ps at ff_cold become 29 to 37 ps at ss_cold, and a
       1 UI range lets the pass window wrap round an end of the line.
     - Serious
     - dly has 6 bits, a range of at least 1.6 UI at ff_cold and a step of at
       most 30 ps at ss_hot and ss_cold.
     - ``make dr5`` sweeps every dly code and prints range, largest step and
       monotonicity (exists).
   * - DR6
     - Writing the trained dly code in one jump shortens a strobe
       half-period by more than the buffers pass, an edge pair is lost and
       every word slips by two bits.
     - Moderate
     - The logic moves dly one code at a time with four strobe cycles between
       steps and redoes word alignment after dly is final.
     - dqsdly and demux bench with code changes during a running strobe, and
       a logic-bench case, still to come.
   * - DR7
     - Vref taps VDD/64 apart round by up to 14 mV and take the decision
       budget to 38 mV against a 40 mV half-eye.
     - Moderate
     - vsel has 5 bits at VDD/128, so rounding is at most 7 mV.
     - Model run at ss_cold with an 80 mV eye, still to come.
   * - DR8
     - Counting the whole strobe against one DQ gives about 34 pJ/bit, and
       pre-emphasis adds about 3 mW of signalling that the budget left out.
     - Moderate
     - The strobe transmitters and dqsamp have their own supplies, dqsamp is
       loaded by 16 dqsdly inputs, and the figure is the DQ slice plus one
       sixteenth of the strobe path.
     - The lane prints the three energies (exists). The energy measurement
       has a known-answer test on a 50 ohm leg (exists).
   * - DR9
     - The lane rows run at four corners and a fault aimed at the lane would
       rerun it at every corner, so CI time was undercounted.
     - Moderate
     - The budget counts every corner and the faults, which are aimed at
       short benches.
     - The whole of CI was timed on a clean clone: 40 to 45 minutes of wall
       time on 8 cores in three runs, nearly all in ``signoff run``, mostly
       the lane at tt.
       The faults are not built yet, so their time is still to be counted.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix or reason for none
     - Test or run
   * - 1
     - Between a write and a read both strobe lines sit at 0 V, so dqsamp has
       no differential input and can toggle on noise. An odd number of false
       edges flips the demux divider, and the next read lands two bits out of
       alignment.
     - Not built yet. The rule for the strobe path: dqsamp's output is gated
       to a defined level while the strobe is idle and opened in the read
       preamble, the demux divider restarts in a known phase for each read,
       and the last word of a read is flushed.
     - A write, idle, read sequence on the strobe path, still to come
       (pending item strobe_gate).
   * - 2
     - Sixteen ser8 dividers with plain resets can leave reset on different
       ck edges, so one DQ of a write is sent 2 UI late.
     - ser8 retimes the release of rst with two flops on ck, so its dividers
       start on a known edge (the first d capture is on the fourth falling
       edge of ck after the release). One retimed reset for the whole byte
       lane, distributed within one ck period, is still to come.
     - ``benches/ser8.py`` checks the stream after a reset release at every
       corner (exists). Transmit alignment across the sixteen slices is still
       to come (pending item tx_alignment).
   * - 3
     - No timing is agreed between the routed logic and the transistor
       serialiser and demux, so both sides can pass and fail when joined.
     - The edges are stated: ser8 captures d on the rising edge of ck250 and
       needs it stable from 2.1 ps before to 39.8 ps after that edge at its
       pin (tt), and rq changes 222 to 230 ps after the rising edge of rck and
       is taken on its falling edge. These windows become the flow's I/O
       constraints when the flow is built.
     - ``benches/ser8.py`` (d window) and ``benches/demux.py`` (rq window)
       exist. Their use in the flow is still to come (pending item
       logic_timing).
   * - 4
     - Training at 1.71 V and running at 1.89 V moves the strobe path, which
       is about 1.2 ns long, by 120 ps against a 0.5 UI eye.
     - Not built yet. The strobe path is now about 2.7 to 3.8 ns from the pad
       to ckr at tt, which makes the drift worse, so dly must be re-centred
       periodically by the logic.
     - A run trained at one supply and temperature end and operated at the
       other, still to come (pending item dly_drift).
   * - 5
     - With taps at VDD k/128 for k = 24 to 55, the lowest tap at 1.89 V lies
       only 21 mV below the DRAM read eye's centre, so Vref training cannot
       find the lower edge of the eye.
     - The taps are moved down to k = 12 to 43 (0.169 to 0.604 V at tt), so
       both edges of the loopback eye (centre at k = 32) and of the DRAM read
       eye can be searched.
     - rxref tap table in ``benches/slicer.py --rxref`` (exists). Vref
       training against the DRAM model at 1.89 V is still to come with the
       model (pending item dram_vref).
