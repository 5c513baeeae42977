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
     - The zcal bench at every corner (signoff bench zcal) prints the V/I of
       the pull-up and pull-down at the three levels with the codes that the
       logic found on the model, the step per fine code, and the zqrep flip
       between the chosen fine code and its neighbour. ``make dr1`` with a
       crossed corner (for example ``CORNER=ss:1.71:-40:low:low``) runs the
       sweep over process, resistor corner, temperature and supply, of which
       8 of 16 cases have been run (design notes). zqrep nulls the pull-up
       at VDD/3 and the pull-down 1.2% below it, which meets 45 to 55 ohm at
       the four locked corners (ff_cold with about one fine code to spare).
       With the 5-bit pull-down code of DR34 every corner of ``make dr1``
       has a spare coarse code at each end and a pull-down inside the
       window. Open: the pull-up at ss at 1.71 V, -40 C with low resistors
       sits 0.74 ohm inside 45 ohm (dr1_margin).
   * - DR2
     - A calibration switch from the terminated pad to the vref tap pulls
       vref to a few millivolts, and the trim runs to an end code.
     - Serious
     - The slicer has a 2:1 input selector that opens the pad path while cal
       is asserted. ODT stays on during trim.
     - ``make dr2`` (exists, run at tt): vref stays at 0.450 V and the trim
       codes equal the isolated ones, but vref moves 1.72 mV peak against
       1 mV from the slicers' kickback (open). Not run at ss_cold. The logic's
       offset trim runs with ODT on, and on the model at every corner in the
       chain.
   * - DR3
     - A 2% duty-cycle error uses 20 ps of a 10 ps line, and the jitter
       budget sums to exactly 11% UI with no line for pad rise and fall skew
       or for ss_cold being slower than ss_hot.
     - Serious
     - Duty-cycle error at most 1% at both slow corners, every predriver node
       below 100 ps at ss_hot and ss_cold, 45 ps in all.
     - The txdj bench at ss_hot and ss_cold (signoff bench txdj) prints the
       even and odd UI widths and the rising and falling crossing offsets
       beside the jitter: 7.51 and 7.20% UI, even and odd bits 501.9 and
       498.1 ps at ss_hot, largest predriver time constant 91.6 and 94.3 ps
       (schematic). txclk's duty-cycle error is 0.47% at ss_hot and 0.28% at
       ss_cold (``benches/txclk.py``). With txout drawn and extracted the
       same bench gives 11.76 and 12.91% UI, even and odd bits 501.7 and
       498.3 ps at ss_hot, and predriver time constants up to 141 and 157 ps
       (design notes, drawn output stage). On the extraction of the
       rearranged drawing, which every dq bench now simulates, txdj gives
       8.48 and 8.46% UI at ss_hot and ss_cold, even bits of 505.7 and 506.1
       ps (duty error 0.6%), and d of the tap branches at 121.6 and 120.6 ps,
       over the 100 ps line (clean-clone CI run of ca85af8; open, listed as
       dr3_nodes).
   * - DR4
     - Codes trained against the DRAM far end (vref near 0.37 V, strobe
       edge-aligned) put the loopback lane's threshold 53 to 89 mV low and
       its sampling point on the data edges.
     - Serious
     - The model is set up as the run that uses its codes. The lane gets
       codes trained in loopback.
     - The logic bench trains at ss_hot in loopback and against the DRAM far
       end and prints vsel and dly for each (cases ss_hot_loopback and
       ss_hot_dram). The lane at every corner runs on codes trained in
       loopback, through the chain. In the clean-clone CI run of commit
       86f4f55 the ss_hot parameter file gave vsel 16 and dly 42 in loopback
       against vsel 14 and dly 52 with the DRAM far end (an earlier design
       run at 1.89 V: vref 324.5 mV).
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
     - A logic-bench case moves dly during traffic and checks that no word
       slips, the model drops a strobe pulse shorter than the buffers pass
       (strobe_min_pulse_s from the block runs), and a model test compares a
       jump with a walk of one code. The planted logic fault (dly written in
       one jump) is caught by the logic bench. The transistor dqsdly and
       demux bench with code changes during a running strobe is not built.
   * - DR7
     - Vref taps VDD/64 apart round by up to 14 mV and take the decision
       budget to 38 mV against a 40 mV half-eye.
     - Moderate
     - vsel has 5 bits at VDD/128, so rounding is at most 7 mV.
     - Logic-bench case small_eye: training on the ss_cold parameter file
       with the eye shrunk to 80 mV about its mean and driver and
       termination at 45 and 55 ohm, checking that the trained Vref lies
       within 7 mV of the eye centre.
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
     - The whole of CI was timed on a clean clone: 69 minutes of wall time
       on 8 cores with the four chained lanes, the model, calibration,
       jitter and logic benches and four planted faults (55 minutes in the
       specification group, 11 in the faults). The faults are aimed at short
       benches (deemph, model, logic), never at a lane row.

Findings at the lane's review
-----------------------------

The revised plan and the first lane were reviewed again after the lane
landed, by a reviewer who had no part in the plan and worked the cases below
by hand from the kit's tables.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - The strobe path is 2.7 to 3.8 ns long at tt and about 5 ns at
       ss_cold, so a supply that rises from 1.71 to 1.89 V after training
       moves the strobe by about 2 UI, more than dly can follow.
     - Serious
     - dqsdly's stages are biased from a master line locked to one period
       of ck (dlymaster), dly is re-centred periodically and wraps by one
       strobe period, and the model's strobe delay gets supply and
       temperature terms.
     - Not built. dlymaster, the biased stages, the re-centring and wrap,
       the model's supply and temperature terms and the logic-bench drift
       case are listed as dly_drift.
   * - DR11
     - The lane takes its dly from the model, so the transistor sampling
       point is off by the model's error in absolute strobe delay, which
       the eye-height row does not see.
     - Serious
     - The pad-to-ckr path is simulated as one piece (dqsamp with its 16
       loads, dqsdly, the buffers) and the strobe's launch offset in one
       transmit-pair run, and the project holds the sampling difference to
       0.05 UI.
     - The block runs of the chain (``benches/blockrun_strobe.py``) and the
       row sampling_agreement (lane.sampling_error_ui) at every corner.
       The strobe delay sweep first drove the strobe pads from an ideal
       source at half the swing that the lane's transmitters give, which put
       ckr 90 ps early at ss_cold (0.116 UI). It now replays the transmit
       pair's far-end strobe, and the clean-clone CI run of commit 86f4f55
       gave 0.026 UI at tt, 0.007 UI at ss_hot, 0.007 UI at ss_cold and
       0.032 UI at ff_cold (schematic lane against the model, 256 bits and
       0 errors at every corner). With txout drawn and extracted (CI of
       eacedc3) the figures are 0.023 UI at tt, 0.049 UI at ss_hot and
       0.061 UI at ss_cold, and with the logic's register stages (CI of
       7bea0e9) 0.023, 0.033, 0.051 and 0.029 UI at tt, ss_hot, ss_cold and
       ff_cold (open at ss_cold, listed as sampling_agreement).
   * - DR12
     - The pad's rise against fall skew (14.7 ps at tt) roughly doubles at
       ss_cold and breaks the 11% UI jitter budget.
     - Serious
     - The pull-up and pull-down predriver chains are sized separately
       against both slow corners, until the rising and falling crossing
       offsets agree within 5 ps.
     - The txdj bench at ss_hot and ss_cold: after five sizing attempts
       (design notes) the offsets differ by +2.25 and -2.24 ps, with 7.51
       and 7.20% UI of jitter (schematic, with the reset retimer in txclk). The skew at tt is 4.4 ps
       (``benches/deemph.py --pattern --tap 0``). On the first drawing's
       extraction the offsets differed by 0.67 ps at ss_hot and 14.8 ps at
       ss_cold. On the extraction of the rearranged drawing they differ by
       +2.42 and +3.90 ps (clean-clone CI run of ca85af8).
   * - DR13
     - Sixteen two-flop retimers in ser8 let each slice leave reset on its
       own edge when the release lands in their window, so one DQ of a
       write is sent 2 UI late.
     - Serious
     - The release is retimed once in txclk on falling ck and reaches every
       ser8 as a timed path, and ser8 has no synchroniser of its own.
     - ``make dr13`` (``benches/ser8pair.py``) places two ser8s at the ends
       of an estimated spine and steps the release: at ss_cold and ff_cold
       over one ck period in 50 ps steps and over 80 ps around the
       retimer's edge in 10 ps steps, with no phase error. The 100-step
       sweep in 10 ps steps, the clock distribution from one txclk to
       sixteen slices and the logic-bench case of transmit alignment are
       not built (tx_alignment).
   * - DR14
     - A circuit slip that the chain carries faithfully moves the model and
       the transistors together, so model_agreement holds and the fault
       fails nothing.
     - Moderate
     - The project holds the model's far-end eye at ss_hot and ss_cold to
       80 mV and 0.5 UI, and the model fault is aimed at those rows.
     - Rows model_eye_height and model_eye_width. The planted fault
       predriver_width_typo fails model_eye_width on the model bench alone,
       with 0 UI at ss_hot and ss_cold (clean-clone CI run of d08baba). A
       second slip, the pad resistor turned, now sits before the receivers
       only, moves no row and is listed.
   * - DR15
     - The lane takes 26 to 40 CPU minutes at tt, so four lanes with the
       chain do not fit the CI time as planned.
     - Moderate
     - The lane comes down to 15 CPU minutes at tt with every device,
       parasitic and neighbour kept, and no fault is aimed at a lane row.
     - ``make lane-effort`` prints the lane's CPU time, time points and
       Newton iterations. Smooth source edges, the word-clock run folded
       into the lane and 34 words took it from 47.4 to 30.9 CPU minutes on
       a loaded machine. Device bypass took it to 23.2 to 24.7 minutes but
       gave a wrong lane at ff_cold and was taken out, and faster kit
       reading and smooth reset and data sources save about 50 s (not met,
       listed as lane_cpu, three attempts in the design notes). With txout
       extracted the lane took 1901, 1647 and 1774 CPU s at tt, ss_hot and
       ss_cold in the CI run of eacedc3. No fault is aimed at a lane row.

Findings at the drawn stage's review
------------------------------------

The drawn output stage and the lanes on it were reviewed after they landed,
from the layout picture and script, the extracted netlist's capacitance by
net, the benches, the pending list and the design notes. DR16 to DR22 come
from that reading and the measured figures, and DR23 to DR27 from a review of
the revised plan worked by hand from the kit's timing tables. No simulation
was run for the review itself. Where a finding's fix belongs to the
rearranged output stage, which is not built yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - One 2:1 mux drives the five branch selectors along the 289 um row.
       Extracted, xn_b and xp_t carry 48 and 56 fF and reach 130 and 143 ps,
       and tx_dj rises from 7.6 and 6.8% UI to 11.8 and 12.9% UI.
     - Serious
     - Each branch gets its own clocked 2:1 mux beside its predriver, fed by
       a matched bundle of the half-rate streams with ck and ckb, and the
       units are folded into a compact array (the array is not drawn yet).
     - Attribution runs on the first drawing with one net group's wiring
       removed at a time (table in the design notes). On the rearranged
       schematic, where each branch's mux is a tri-state select on the tap
       bit and a transmission gate on ck_g and ckb_g, txdj gives 6.01 and
       4.80% UI at ss_hot and ss_cold with every node below 96.1 ps (design
       runs). On the extraction of the rearranged drawing, with the
       retimers rebuilt (design notes), txdj gives 8.48 and 8.46% UI at
       ss_hot and ss_cold (clean-clone CI run of ca85af8). The folded array
       about the logic is DR38's redraw (txout_drawing).
   * - DR17
     - ser8 launches ev on falling ck and the mux selects it on the next
       rising edge, so ev led ck by 57 ps on the schematic and 4 to 12 ps on
       the drawing at ss_hot.
     - Serious
     - ser8 launches all four streams on rising ck, and txout retimes them in
       latches and flops at the array's input.
     - txdj prints each branch's data lead over its mux clock: 168.7 and
       143.8 ps at ss_hot and ss_cold on the schematic (design runs), set by
       od_r. On the extraction of the rearranged drawing, with the
       retimers rebuilt, the lead is 160.1 and 138.9 ps (clean-clone CI run
       of ca85af8).
   * - DR18
     - zqrep keeps wide single devices while the drawn unit has narrow
       fingers in other model bins, so the drawn stage calibrates 4 to 12%
       above the replica's null (ff_cold pull-down 54.98 ohm).
     - Serious
     - The replica takes the drawn unit's fingers, with a coarse range that
       keeps a spare code at each end.
     - zqrep_unit is now txout's fingered unit, and a test compares the two.
       zcal at tt on the schematic gives 48.34 and 47.11 ohm (design run).
       zcal on the extraction gives 47.26 to 49.36 ohm at the four corners,
       the same to 0.01 ohm as the schematic (clean-clone CI run of
       ca85af8), and ``make dr1`` is under DR25.
   * - DR19
     - With the slow pull-up predriver planted, the model bench at ss_cold
       stopped on a far-end strobe still moving 10.2 mV a period, and with
       the pad resistor turned the strobe never reached the far-end pads.
       A stop voids the fault.
     - Serious
     - A transmit-pair run whose far-end strobe still moves runs once more
       with four further periods and replays the first that repeats within
       10 mV, and stops the chain only if none does. The turned pad resistor,
       which leaves no model to build, is aimed at the de-emphasis bench,
       which now drives the far-end 50 ohm through the pad cell, and its
       launch_level row of the project's own.
     - Design runs of the model bench on a patched copy: with the slow
       pull-up the eye width is 0 UI at ss_hot and ss_cold (69.98 and
       96.22 mV), the ss_cold strobe settling one period on. The clean
       ss_cold model is unchanged (294.45 mV, 0.711 UI). The turned resistor
       gives a launch level of 6.46 to 9.81% of VDD against 44.9 to 50.8 at
       the four corners (clean 47.10 to 49.20%). In the clean-clone CI run of
       9aa1367 both faults, and the other two of signoff/dq.toml, were caught
       (faults 4 of 4). On the rearranged stage (clean-clone CI of
       e1b083b) the slow pull-up again stopped the chain, at ss_hot on 8 strobe
       edges against 11 ck edges, until the lost edges were carried into the
       model (DR32).
   * - DR20
     - Vref training found the window on vsel taps 14 mV apart and only
       rounded the centre with the trims. On the ss_cold parameters the
       small-eye case trained vref 7.15 mV from the centre against 7 mV.
     - Moderate
     - After the coarse sweep, training counts the trim steps that pass
       past each end of the vsel window and moves both trims of the DQ to the
       centre, so the threshold lies within a trim step or two of the eye's.
     - Logic bench case small_eye on the ss_cold parameters: both slicers'
       decision levels (vref, trim and offset) 1.79 and 1.60 mV from the
       centre against 7 mV, every case passing, and logic_dly_jump failing
       the bench with 4 failed checks (design runs). In the clean-clone CI run the
       logic bench gave 0 failures and 0 unknown outputs with the
       same small_eye figures.
   * - DR21
     - The stage bench held txctl, zqdac and pad, which have no layout, so
       signoff judged stage_dj on the schematic.
     - Moderate
     - The stage bench holds txout alone. vctlp and vctln come from bench
       sources at the zqdac's level behind its measured output resistance
       (44 to 77 kohm) with the hold capacitors of zqdac and txctl, the codes
       and enables are static levels, and the pad and channel are bench
       parts.
     - ``signoff run signoff/txout.toml`` judges stage_dj on the
       extraction: 10.09% UI at ss_hot and 9.89% at ss_cold in design runs
       and 10.092% and 9.893% in the clean-clone CI run, where
       the configuration ended in SIGNOFF PASS.
   * - DR22
     - A clean-clone CI took 76 minutes on 8 cores, set by four chained
       lanes of 27 to 32 CPU minutes, and the flow adds about 20 CPU minutes.
       On 2 cores the run would take over three hours.
     - Moderate
     - The lane at 15 CPU minutes or less at tt and the block runs at
       5 CPU minutes a corner, with every device, parasitic and neighbour
       kept.
     - Not met, listed as lane_cpu and chain_cpu. ``make lane-effort`` and
       the block-run time that the model bench prints stand. The block
       decks now print their peak memory, which showed that two decks of a
       chain at once cut the block runs from 540 to 234 s of wall time but
       do not fit in memory for eight chains (chain_memory).
   * - DR23
     - A tap branch put an inverter and the tap select between the od flop
       and its mux, so the flop's clock-to-Q at ss_hot and about 100 ps of
       gates land up to 180 ps after the mux's select edge.
     - Serious
     - ser8 sends the post streams already inverted, and the tap bit is a
       static enable inside each branch's mux. Budgets at the slow corners:
       launch, wire, latch and bundle at most 900 ps, flop clock-to-Q at
       most 400 ps.
     - txdj on the schematic (design runs): data lead 168.7 and 143.8 ps,
       flop clock-to-output 307.4 and 332.6 ps, launch to latch output 903.7
       and 909.9 ps at ss_hot and ss_cold. The latch figure is over 900 ps
       because the latch opens on ck_g, 110 ps behind ck (listed as
       retimer_latch_delay). Extracted figures wait for the new drawing.
   * - DR24
     - Once the stage retimes its inputs, a static clock level leaves the pad
       set by whatever state the solver picks for the opaque latches and
       flops.
     - Serious
     - Benches that measure the stage at a fixed level clock it for a few
       cycles with their pattern, stop ck at the level that selects the
       wanted pair, then step the pad, and check the predriver levels.
     - zsweep, zcal and deemph clock the stage for four periods, stop ck
       high and print every branch's d, pug and pdg beside each point, each
       pad level from its own operating point. ``benches/stagehold.py``
       refuses a point whose predriver is off its rail or whose control
       lines drift, and tests/test_stagehold.py covers it. The unit tables
       of the model sweep zqrep's unit with its switch gates set, which
       holds no state, and the crosstalk deck now clocks the stage before it
       parks ck.
   * - DR25
     - The control width must span about 6 to 9:1 over the corners, which a
       3-bit coarse code cannot give with a spare code at each end. ss_hot
       already needs the top code.
     - Serious
     - zcu and zcd widen to 4 bits in txout, zqrep, the logic and the model.
     - ``make dr1`` on the schematic: zcu/zcd 3/2 at tt, 8/8 at ss_hot,
       5/2 at ss_cold, 1/1 at ff_cold, 4/2 at ss 1.71 V -40 C and 3/3 at ff
       1.71 V 125 C with low passives, every one inside 1 to 14. The next
       weaker code reached 50 ohm only at ss_hot, and the ss -40 C pull-down
       spanned 44.56 to 55.12 ohm, which DR34 mended with a 5-bit pull-down
       code.
   * - DR26
     - The retimers and branch muxes add about 140 fF of clock to each
       clocked txout, which takes the lane from 15.4 to about 15.9 pJ/bit,
       and the lane's termination txout has its clock tied off, which only
       a gated clock makes true.
     - Moderate
     - The budget is rebuilt from measured lines, and the stage's clock is
       gated glitch-free while oe is low.
     - The clock is gated by a latch on oe that is open while ck is low and
       two NANDs. The pattern run (``benches/deemph.py --pattern``) gives
       txout 7.88 mW from vdd at tt, tap 8, schematic (design run, DR33),
       listed as txout_power, and 8.05 mW with the rebuilt retimers and clock
       gate. The split runs on the schematic only, because the extraction is
       flat. The lane's energy on the extraction is in the README.
   * - DR27
     - The specification group, the faults and the drawn stage's
       configuration ran one after another (56, 8 and 8 of 76 minutes), and a
       block-run deck held up to 1.8 GB, which forced one deck at a time.
     - Moderate
     - ``make check`` runs signoff/dq.toml and signoff/txout.toml side by
       side, each into its own log, and both verdicts count. The chain's
       strobe sweep and pulse decks now save only what they measure.
     - The clean-clone CI time of each configuration, printed by ``make
       check`` and written in the README. For 9aa1367: 85 minutes in all,
       signoff/dq.toml 82 (specification group 62, faults 20) with
       signoff/txout.toml (6) beside it. For 7bea0e9: 83 minutes in all,
       signoff/dq.toml 79 (specification group 65, faults 14) with
       signoff/txout.toml (7) beside it. For 6b95e27, with the routed logic
       flow as the first bench: 102 minutes in all, signoff/dq.toml 98
       (specification group 87, set by the flow's 60 minutes beside the
       lanes, faults 12) with signoff/txout.toml (5) beside it. For 5102280:
       89 minutes, signoff/dq.toml 85 (specification group 76, faults 10)
       with signoff/txout.toml (5) beside it. For 77e9393, with most
       benches taking about half their earlier CPU time: 34 minutes,
       signoff/dq.toml 33 (specification group 28, faults 5) with
       signoff/txout.toml (2) beside it. Over the 60
       minutes planned and the 30 aimed at (ci_time). Memory kept the block
       decks one at a time (chain_memory).

Findings on the revised plan
----------------------------

DR28 to DR31 were found after the logic flow became a bench of the
configuration, from the revised plan, the stage bench and the figures of the
clean-clone CI runs. Their figures come from those runs and from hand
arithmetic on the kit's timing tables, and no simulation was run for the
review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR28
     - The stage bench drives txout from a table of ser8 and txclk edges,
       delays and output resistances typed in from runs on the ser8 that
       launches od and odp on the other edge, with no committed generator.
     - Serious
     - The runs that measure the table become a make target, the table is
       measured again on the rearranged ser8 and txout, and a test compares
       the committed table with the generator's printed figures.
     - ``make stage-sources`` (benches/stage_sources.py) measures ser8 and
       txclk driving txout and the DC sweeps of their drivers at ss_hot and
       ss_cold. The table in benches/stage.py is written from its output,
       and tests/test_stage.py compares the two at 2%. The stage row on the
       extraction waits for the new drawing (txout:spec:stage_dj).
   * - DR29
     - In every rck domain the release synchroniser (dfrtn_1) released the
       reset of its own slot ring and write pointer (dfrtn_1) on the same
       falling edge. At ss 1.60 V 100 C its clock-to-Q (0.994 ns) equalled
       their removal time (0.996 ns), so placement alone set the sign:
       -0.0516 ns in CI, +0.0319 ns in a design run of the same commit.
     - Serious
     - The core reset clears the rck registers directly, and the
       synchronised release on rck only holds the ring's first two slots
       through their inputs, so no register is released by the synchroniser
       and the ring starts on an ordinary path that the hold repair sees.
     - The flow bench in CI, hold at both Liberty corners. In the
       clean-clone CI run of 77e9393: hold +0.5046 ns at ss 1.60 V 100 C and
       +0.0992 ns at ff 1.95 V -40 C on ordinary paths, setup +0.0202 and
       +0.4957 ns, no violation (flow_hold met). ``make flow`` on the same
       commit gave hold +0.5123 and +0.0995 ns. ``tests/test_logic.py``
       releases the receive side at twenty phases of rck.
   * - DR30
     - The flow's rows stood last in the lock, so the flow started 26
       minutes into the specification group and ran alone on 4 threads for
       its last 38 minutes. Listed first, it still ended the group (92
       minutes, CI 106).
     - Serious
     - The locked limits list the flow's rows first, which the project's
       copy of the lock follows. The flow bench takes every core of the
       machine, and antenna diodes go in on the global routes with a 10%
       margin in place of the stock jumpers (``flow/antennas.tcl``), so the
       repair after detailed routing runs once at most. The bench prints
       each stock step's wall and CPU time.
     - The row order is in signoff/dq.limits.toml. In the clean-clone CI
       run of e70c148 the flow started with the lanes, took 27 minutes and
       4,311 CPU s on 8 threads (3,810 CPU s on 4 threads in that of
       77e9393), ran pin access and detailed routing twice (five times
       there) with 0 violations, and ended 9 minutes before the ff_cold
       lane, which ended the 36-minute specification group (CI 44 minutes,
       each group's time in the README). ``make flow`` at 8 and at 4 threads
       on 56e75d3 gave the same figures (design notes). CI is still over
       the 30 minutes aimed at (pending item ci_time).
   * - DR31
     - At ss 1.60 V 100 C, the flow's slow Liberty corner, the demux bench
       mis-samples 9 of 92 bits on rq0 and rq2, and the flow takes rq's
       latest change from that run.
     - Moderate
     - The cause is found and mended, or the window is taken where the demux
       works and the flow's Liberty corner is shown to be the pessimistic one
       for the logic alone. The demux's lowest working supply at ss and
       125 C is stated.
     - Not built yet (pending item demux_low_supply). The demux bench at
       ss 1.60 V 100 C and at its lowest working supply.

Findings on the rearranged stage
--------------------------------

DR32 to DR37 were found by reading cells/txout.spice, the txdj deck and its
waves and the pending list of the rearranged stage on its schematic, with one
reviewer new to the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR32
     - With the 8-unit branch's tap pins swapped the de-emphasis bench
       refused the stage instead of measuring it, and with the slow pull-up
       predriver the strobe lost edges and the chain stopped before the
       model's eye width had a value, so two faults went uncaught.
     - Serious
     - The held-point check holds what the bench sets (the retimed streams
       and the stopped clock pair) and takes a predriver at either rail. The
       block runs write the transmit pair's launch and kept far-end edges
       into the model's parameters, and the model closes its eye with the
       reason when an edge is lost.
     - Unit tests with a recorded held point of the miswired stage and a
       recorded transmit pair short of edges (tests/test_stagehold.py,
       tests/test_strobe_edges.py). Design runs on patched copies of the cut
       stage: deemph at tt gives a smallest step of -8.224 dB, and the model
       bench gives 0 UI at ss_hot (2 of 5 strobe edges lost) and ss_cold.
       The fault group of CI (README).
   * - DR33
     - txout drew 9.47 mW from vdd at tt against 4.71 mW before the
       retiming and 5.0 mW in the budget, and the lane rose to 17.33
       pJ/bit.
     - Serious
     - The pattern run splits txout's vdd power by group, and the groups
       above the switch gate lines are cut with txdj's time constants, skew
       and data lead held at both slow corners.
     - ``benches/deemph.py --pattern`` at tt prints the split (groups within
       0.1% of the total): 9.471 mW before and 7.877 mW after, five recorded
       attempts in the design notes, and txdj at ss_hot and ss_cold on the
       kept sizing (dj 4.81 and 5.05% UI, skew +0.4 and +4.8 ps, largest node
       89.3 ps). txout_power stays listed with 7.88 mW. The lane at tt gives
       16.44 pJ/bit in the clean-clone CI run of 0489b07 (17.33 before).
   * - DR34
     - One coarse step at codes 1 to 5 moved the impedance about as far as
       the whole fine range, so the fine code ended within 8 codes of a rail
       at ff_cold and ss_cold, the test at fine code 32 let it land anywhere
       from 32 - 64/r to 31, benches/zcodes.toml held codes that
       calibration did not choose, and the pull-down spread 9.21 ohm at
       ff_cold and 10.56 ohm at ss 1.71 V -40 C with low passives.
     - Serious
     - Low-Vt 0.5/1 um pull-down fingers on a 3.45 um ballast, a base of
       four 1.15 um pull-up fingers and five pull-down fingers with a 5-bit
       pull-down code, the coarse code tested at fine code 52 and moved again
       outside 8 to 55, and the code table written by ``make zcodes``.
     - ``make dr1`` at the four locked corners and at ss 1.71 V -40 C and ff
       1.71 V 125 C with low passives (design runs, schematic; design
       notes): every fine code 12 or more codes from a rail, the fine range at least 1.64 coarse steps at every code, the pull-down spread 4.49 ohm at ff_cold and 5.87 ohm at ss 1.71 V -40 C, and every level at least 1 ohm inside 45 to 55 ohm but the pull-up at ss 1.71 V -40 C (0.74 ohm, dr1_margin). The logic bench's narrow_fine case, and
       tests/test_zcodes.py against the saved output of ``make zcodes``.
   * - DR36
     - zcal latched the comparator 16 core cycles (128 ns) after a code
       change while the control line settles with a time constant of 114 to
       237 ns behind its own DAC and far longer behind the byte lane's, so a
       16-code fine step was still 34 to 111 mV from its final value.
     - Serious
     - The replica has its own DAC copy, every decision waits 160 core
       cycles (1.28 us), the time-out follows the number of decisions, and
       the model's comparator settles with the time constant measured at its
       corner (zq_settle_s).
     - ``make dr36`` at ss_hot and ss_cold (benches/zqsettle.py,
       schematic): every residual at 1.28 us lies within 0.41 mV, against
       half a fine step of 3.39 to 3.80 mV, against 34 to 111 mV after the
       old 128 ns. With the lane deck's four txctl on the same lines the
       time constants are 2.7 to 6.4 us (``--loads 4``), so the byte lane's
       DAC takes the results at the end, and the 160 us that its lines then
       need is not waited for yet (zq_lane_settle). The logic bench's slow_replica case and its calibration cases
       on the corner parameter files.
   * - DR35
     - The 900 ps bound from ser8's launch to the latch output left out the
       clock gate's insertion delay, so a stage with over 140 ps of data lead
       over its mux clock read as a miss.
     - Minor
     - The latches are bound by each branch's data lead over its mux clock,
       at least 100 ps at ss_hot and ss_cold, and the launch-to-latch time is
       printed without a limit.
     - txdj at ss_hot and ss_cold prints both (data lead 196.7 and 173.2 ps
       on the kept sizing), and retimer_latch_delay left the pending list.
   * - DR37
     - With oe low, xick still clocked on ckb (about 0.3 mW), and the lane's
       terminating txout had its clock tied, so it did not count it.
     - Moderate
     - The enable enters the first gate of both clock paths, sized so that
       ckb_g keeps its match to ck_g.
     - Not built yet (pending item clock_gate_first). The pattern run with oe
       low and ck running (``benches/deemph.py --pattern --gated``) measures
       the gated stage: 1.03 mW at tt before the cuts, of which xick takes
       0.297 mW. Three first-gate gates were run: one passed ser8's data
       through the open latches (0.77 mW), one stopped ck_g high and drew
       0.000 mW but shortened the strobe pair's high pulse to 471 to 493 ps
       at ss_cold, which dqsdly drops at code 32 or 63, and its variant that
       kept the strobe skewed the data pad by -7.8 and -9.6 ps (design
       notes). txdj now prints ckb_g's crossing after ck_g at both edges.

Findings on the drawn rearranged stage
--------------------------------------

DR38 to DR45 were found by reading the drawn stage's script, picture and
extraction, and by txdj and lane runs on the extraction of the drawing of
19b600e.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR38
     - The clock gate and the retimers stand at one end of the spine, so
       ck_g and ckb_g run about 258 um with 121 and 126 fF of wire, 44 fF of
       it between each other, and the streams couple 18 to 25 fF into them.
     - Serious
     - The clock gate, its drivers and the retimers move to the centre of
       the branches, with the bundle at most about 50 um long and the clocks
       shielded from the streams and from each other.
     - Partly closed. The island drawing of 6bf1d81 puts the clock gate,
       its drivers and the retimers at the centre, with a vss shield between
       each clock and every other track. ``layout/coupling.py`` (run by
       ``make layout``) lists the coupling by net pair: at most 0.89 fF from
       any stream into ck_g or ckb_g, against 18 to 25 fF before. txdj on the
       extraction gives 7.77 and 7.33% UI at ss_hot and ss_cold with ck_g's
       time constant beside it (clean-clone CI run of df2f516). Still open
       (txout_drawing):
       the bundle runs 142.4 um from its farthest driver to the farthest mux
       against about 50, and ck_g and ckb_g couple 20.8 fF to each other
       inside the mux and retimer cells.
   * - DR39
     - Each tap branch's mux output d carries 16 to 29 fF of wire and reaches
       a time constant of 148.8 ps at ss_cold against 100 ps.
     - Serious
     - Each mux output abuts its predriver's inputs, and the mux, the flop
       and the fronts are sized on the drawn loads.
     - Open (dr3_nodes). On the island each mux output runs straight into
       its own predriver, but d still carries 16.0 to 26.5 fF of wire
       (``layout/coupling.py``). The stage was sized on the annotated
       schematic and redrawn; txdj on the extraction puts xb8's d at 110.0
       and 110.3 ps at ss_hot and ss_cold against 100 (clean-clone CI run of
       df2f516). A front
       floor of 12/33 gave 113.7 and 114.4 ps, and 15/33 is kept (design
       notes, "Stage drawn about a logic island").
   * - DR40
     - The pad strap and the supply rails are single met1 lines fed from the
       far end, about 62 and 56 ohm for the pull-up and pull-down against 50,
       and the capacitance-only extraction hides it.
     - Serious
     - Wide upper-metal straps tied at every unit, pins at the array's
       centre, a series-resistance estimate printed by the layout script and
       a V/I run with it.
     - Closed. ``layout/txout_straps.py`` draws met5 straps over each unit
       row tied at every unit, met4 bars across the island and the pins at
       the centre line, and prints each strap's series resistance: 0.315,
       0.301 and 0.241 ohm for the pad, vddq and vss, and 1.49 and 1.93 ohm
       from the clock gate to its vdd and vss pins. ``make straps`` puts
       them in series with the extraction: the calibrated pull-up moves
       0.723 ohm at tt and 0.773 ohm at ss_cold, the pull-down 0.579 and
       0.580 ohm, and the clock gate drops 19.5 and 17.7 mV at the stage's
       vdd current (design runs). The estimate is the project's own check,
       because the extraction is capacitance only. zcal on the extraction
       leaves every calibrated level 1.93 ohm or more inside 45 to 55 ohm
       (clean-clone CI run of df2f516).
   * - DR41
     - The stage bench's sources were fitted on the schematic's pins with one
       mean delay for all four streams and no ff_cold entry, and the stage
       bench gave 38.1% UI where txdj gave 24.4% on the same extraction.
     - Serious
     - Fit the sources on the extracted pins, each stream with its own delay
       and spread, add ff_cold, and hold the stage bench within 2% UI of
       txdj.
     - Built. ``make stage-sources`` fits on the extraction at ss_hot,
       ss_cold and ff_cold, each stream with its own ramps and its own rising
       and falling launch (tests/cases/stage_sources.txt, tests/test_stage.py).
       On the extraction that txdj ran on in the clean-clone CI run of
       ca85af8 (8.48 and 8.46% UI), the stage bench gives 7.63% UI at ss_hot
       and 7.69% at ss_cold (design runs), 0.85 and 0.77% UI below txdj, and
       6.78% at ff_cold. The pad's rise against fall offset still differs
       between the two benches (design notes, "Stage bench sources for each
       stream"). Refitted on the island drawing of 6bf1d81, the stage bench
       gives 7.57 and 7.50% UI at ss_hot and ss_cold against txdj's 7.77
       and 7.33 on the same extraction (design runs).
   * - DR42
     - The retimers close on ck_g while ser8 launches on ck, so their holds
       on the extraction were 27.7 ps at ss_cold and 7.9 ps at ff_cold.
     - Serious
     - A matched delay at txout's entry, or a clock insertion delay that
       ser8's earliest launch allows, for at least 50 ps of hold at ff_cold
       and tt.
     - Closed. Each retimer takes its stream through two inverters ahead
       of its clocked input, and txdj measures the hold at that input. On
       the extraction of 6bf1d81 the thinnest hold of the four is 135.2 ps
       at ff_cold and 192.3 ps at tt (txdj design runs), and 272.0 ps at
       ss_cold (clean-clone CI run of df2f516).
   * - DR43
     - signoff/dq.toml judged txout's schematic, and on the extraction the
       chain at ss_cold stopped on a strobe that lost its pulses at dly 63.
     - Serious
     - txout takes its layout key and extraction in signoff/dq.toml, every
       row is judged on it, and the chain measures which dly codes pass the
       strobe.
     - Built. Every dq bench simulates the extraction. The
       retimers' clocked-inverter inputs and the clock gate's edge drivers
       (design notes) give the even bit 504 ps at ss_cold, so the strobe
       keeps its edges, and the lanes ran on the extraction at all four
       corners with 256 bits and no error each (clean-clone CI run of
       ca85af8, figures in the README). The chain finds which dly codes
       pass the strobe, the model and training keep to them and the lane
       runs on a lost strobe all the same (design notes, "Strobe lost at the
       top dly codes"). tests/test_strobe_codes.py replays the ss_cold delay
       sweep of the first drawing, which loses codes 44 to 63.
   * - DR44
     - The stage was sized against wire estimates two to five times below
       the drawing's.
     - Moderate
     - The cw_ lines take the extraction's figures, the stage is sized on
       that schematic, and the two agree on txdj within 1.5% UI.
     - Closed. The cw_ lines of cells/txout.spice carry the extraction of
       6bf1d81 net by net, including the pad strap, the control lines and
       the retimers' and muxes' inner nets, with the commit named beside
       them. txdj on that schematic gives 7.85 and 6.73% UI at ss_hot and
       ss_cold against 7.77 and 7.33 on the extraction, within 0.08 and
       0.60% UI (design runs on the schematic, the clean-clone CI run of
       df2f516 on the extraction, side by side in the design notes).
   * - DR45
     - Tap training decides on a two-code dly step and one PRBS7 period and
       takes the lower tap on a tie, so it took tap 0 at ss_cold.
     - Moderate
     - Resolve the window to one code on PRBS15 or longer and break a tie
       on the inner opening.
     - Open (dr45_tap_training).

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
     - The release is retimed once in txclk on falling ck and reaches every
       ser8 as a timed path, and ser8 has no synchroniser of its own (DR13).
     - ``benches/ser8.py`` checks the stream after a reset release at every
       corner, and ``make dr13`` sweeps the release for two ser8s at the ends
       of the spine. The logic-bench case of transmit alignment across the
       sixteen DQs is not built (pending item tx_alignment).
   * - 3
     - No timing is agreed between the routed logic and the transistor
       serialiser and demux, so both sides can pass and fail when joined.
     - The edges are stated: ser8 captures d on the rising edge of ck250 and
       needs it stable from 2.1 ps before to 39.8 ps after that edge at its
       pin (tt), and rq changes 222 to 230 ps after the rising edge of rck and
       is taken on its falling edge. These windows become the flow's I/O
       constraints when the flow is built.
     - The flow script (``make flow``) measures both windows on the
       transistor cells at the flow's slow and fast corners with
       ``benches/iowindow.py`` and writes them into the SDC: d needs 9.5 ps
       of setup and 72.8 ps of hold at ser8's pins, and rq changes 158.4 to
       355.8 ps after the rising edge of rck. The flow is the first bench
       of signoff/dq.toml, which holds its slack and violations as rows.
   * - 4
     - Training at 1.71 V and running at 1.89 V moves the strobe path, which
       is about 1.2 ns long, by 120 ps against a 0.5 UI eye.
     - Not built yet. The strobe path is now 2.7 to 3.8 ns from the pad to
       ckr at tt, which makes the drift worse, so the fix is that of DR10.
     - A run trained at one supply and temperature end and operated at the
       other, still to come (pending item dly_drift).
   * - 5
     - With taps at VDD k/128 for k = 24 to 55, the lowest tap at 1.89 V lies
       only 21 mV below the DRAM read eye's centre, so Vref training cannot
       find the lower edge of the eye.
     - The taps are moved down to k = 12 to 43 (0.169 to 0.604 V at tt), so
       both edges of the loopback eye (centre at k = 32) and of the DRAM read
       eye can be searched.
     - Logic-bench case dram_1v89: Vref training against the DRAM far end on
       the ff_cold parameter file (1.89 V) put vref at 324.5 mV, inside the
       read eye of 196.4 to 458.3 mV.
   * - 6
     - The pad's series poly sat between driver and bond pad, outside the
       replica, so the pull-up read 56.22 ohm at ss_hot.
     - It now feeds only the receivers.
     - zcal at the bond pad, four corners and nine crossings.
   * - 7
     - The logic decides each offset-trim code 16 core cycles after setting
       it, before vr settles, so its trim can end away from the slicer
       bench's settled search.
     - None yet.
     - Not measured on transistors.
