Design notes
============

Each note gives a failure met while the slice was designed, its cause and the
fix. Figures are from schematic simulations at the typical corner unless a
note names another corner.

Lane and benches
----------------

Netlist expansion grew with the square of the device count
  The kit's transistors are subcircuits that carry their own binned models, so
  ngspice copied the models for every instance. A chain of 1000 inverters took
  113 s before the first time point, and the first lane deck took 8 minutes
  for its operating point alone. The benches now run ngspice in their own run
  folder with a ``.spiceinit`` that sets ``ngbehavior=hs``. The same chain then
  takes 19 s, and an inverter with a kit resistor and MIM capacitor gives
  identical delays and voltages in both modes.

Three impedance DACs in one lane
  The first lane had a zqdac in the transmitting slice, in the receiving slice
  and in the strobe transmitters. zqdac holds about 550 transistors, and every
  transistor is evaluated at every Newton iteration whether it switches or not,
  so the DACs took more than half of the lane's load time. One DAC pair now
  serves every driver and termination of the byte lane, which is also how the
  calibration works (one set of codes for all units). txslice drives vctlp and
  vctln, and rxslice and strobe_tx take them as ports.

A subcircuit multiplier on a hierarchical cell
  ``m=15`` on an instance of dqsdly (to stand for the other fifteen lines on the
  strobe spine) stopped ngspice with "0 formal but 1 actual params" for every
  nested instance. The spine load is now fifteen instances of a small
  subcircuit that keeps each line's input buffer and first stage, which set
  its load on dqs. txout passes its unit count as a parameter to each device
  (``m={units}``) for the same reason.

Lane transient stalled on the ESD diodes
  With the lossy line attached, the lane stopped with "timestep too small" at
  the kit's pw2nd and pd2nw ESD diodes of the near-end pad (2.9 ns into the
  run), and before that it took 27 Newton iterations a time point. The same
  deck with the channel replaced by resistors, or with the diodes removed, ran
  at 4 to 5 iterations a point. The pad now clamps with a gate-grounded NMOS
  and a gate-tied PMOS (twelve 10 um fingers each), whose junctions are part
  of the BSIM4 model, and the pad metal estimate was cut to keep 200 fF at tt.

Sparse solver
  The default sparse solver spent 23 s of a 93 s transmitting-slice run in
  factorisation. KLU took that to 4.7 s, so every lane deck sets ``klu``.

Channel
-------

First ladder too slow
  A 40-section ladder with five skin and four dielectric branches took 104 s
  for the check and 466 s for 170 ns. ngspice also caps the step at tstep when
  no maximum is given. 30 sections and three dielectric branches fitted from
  100 MHz (the loss below that is under 0.03 dB) bring it to 38 s and 41 s.

Coupling of the whole inductance
  Coupling 7% of the total inductance put K at 0.13. The skin branches stand
  for flux inside the conductor, so only the outer inductance is coupled, with
  K = 0.07.

Impedance over frequency
  For 8 dB in 3 inches the skin reactance equals R near 1 GHz, so the internal
  inductance is about as large as the outer one. The line is 50 ohm at 1 GHz
  and 37 ohm at 10 GHz.

Lopsided ladder
  With a shunt at every section output the far end got a full shunt and the
  near end none. A pi ladder with half shunts at the ends fixed this.

Transmitter
-----------

Pull-up overdrive at ss_cold
  A standard PMOS control device has about 0.93 V of threshold at ss_cold,
  which left under 0.8 V of overdrive and 20% spread over the pad levels. The
  pull-up control fingers are low-Vt PMOS at L = 0.35.

Pull-down saturation at ff_cold
  An NMOS control finger at L = 0.15 saturated at VDD/2 (60, 65 and 84 ohm with
  full gate drive). The fingers are L = 0.5.

Coarse range against corner spread
  The NMOS is about twice as strong at ff_cold as at ss_hot and the poly
  varies 1.39 times. A 55% ballast made ff_cold too nonlinear (44, 47 and
  55 ohm), so the ballast stays at 60% and the fingers put ss_hot at coarse
  code 6 to 7 and ff_cold at code 1.

Kick on the control lines
  With the switch at the supply, each edge swung the finger sources by about a
  volt, gp1 moved by -95 mV and took over 500 ps to settle, and the pad's high
  level sagged to 0.81 V. The control fingers now sit at the supply, the
  switch between them and the ballast, and each of the eight control lines has
  a 3.2 pF MIM capacitor. The kick is -20 mV on gp1 and -7 mV on vctlp.

Slow front end and late falling edge
  The mux and selector outputs had 93 and 86 ps time constants, brought
  down to 70 and 66 ps. The pad's falling edge was 23 ps late, and a wider pull-down
  predriver brought it to 15 ps.

Clock receiver duty cycle
  Receivers with a PMOS to NMOS ratio of 2.0 switched below mid-supply and gave
  0.70% duty-cycle error. A ratio of 2.25 gives 0.08% at tt and at most 0.55%
  at every corner.

Capture window that depended on the data direction
  A shared inverter made the complement of ck250 and lagged it, so rising d
  needed 89 ps of setup. Each capture flop now has its own clock inverters,
  and the window is 2.1 ps of setup and 39.8 ps of hold.

Strobe clock lagging the data clock
  cq ran 4 to 7 ps behind ck because the coupling inverters loaded the smaller
  strobe receivers more. Resized strobe receivers cut the spread to 0.2 to
  1.0 ps.

Slow serialiser outputs
  A two-inverter buffer after each output flop was slow. One driver from the
  flop's storage node took 30 to 50 ps off the clock-to-output delay.

Receiver
--------

Kickback onto vr
  A StrongARM with a 12 x 0.5 um pair and 1.8 pF hold capacitors kicked vr0 by
  13 mV. The pair is now 11 x 0.35 um and the capacitors 5 pF.

Lopsided selector kick
  The input selector's series resistance let the kick lift the positive input
  by 60 mV, so the slicer answered 1 at 10 mV below vr. An always-on gate of
  the same size in series with vr makes the kick common mode.

Preamplifier
  A resistor-loaded PMOS preamplifier gave a gain of only 1.2 at 88 uA a side
  with a pole near 225 ps, so it was dropped.

Slow regeneration at ss_cold
  Standard cross-coupled NMOS regenerated slowly near 0.6 V at ss_cold, so
  they are low-Vt. A three-inverter clock buffer cost 100 ps and became one
  inverter, and the NAND latch became direct set and reset drivers with a weak
  keeper.

Reference string cost
  res_xhigh_po took about 40% of transient time because its body resistance is
  an expression in voltage, so the strings use res_high_po. The tap trees use
  NMOS switches alone, because every tap lies below 0.7 V, where the PMOS half
  hardly conducts.

Strobe delay line side nodes
  The first line switched its loads through series NMOS devices, which left
  side nodes floating when off, so the first pulse after idle shrank or
  vanished. Every side net is now driven from a static bit driver.

Duty error along the delay line
  With four NMOS-only loads per node the node time constants were about
  200 ps at ss, and the duty error grew stage by stage until pulses vanished
  at codes 62 and 63. Paired NMOS and PMOS gate loads and 32 stages of two
  slots fixed it.

Large step at the carry
  Narrow side-net drivers shared their impedance across stages and gave a
  31.6 ps step at the code 31 to 32 carry against a 17 ps average. 4 and 8 um
  drivers bring it to about 20 ps.

Demux divider release
  Clearing only the output NOR would let rck rise the moment rrst is released
  while ckf is high. The toggle feedback is also gated by rrst. This was found
  by reading the netlist and has not been simulated.

Measurement code
----------------

Eye width cut short
  The open run at vref was searched only within half a UI of the first
  tallest phase, which on a flat-topped eye sits at the plateau's edge, so a
  0.80 UI eye read 0.76 UI. The whole open run through the tallest phase is
  now taken.

Bit count rounding
  An interval of exactly one bit computed as 0.99999 bits and was rejected. A
  tolerance of 1e-9 bit was added.

Trim search probing a closed interval
  The slicer bench bisects each trim over the open interval from -1 to 32 in
  six steps, and some paths close the interval a step early. The sixth step
  then probed the low bound again, code -1 on one path, which the bit formula
  turned into code 31, and near a tie a second probe of a known code could
  move the result by one. A clamp to code 0 mended only the first case. A
  closed side now holds a valid code and keeps its bounds, so no code is
  probed twice.

Design-review runs
------------------

Impedance over the coarse codes (``make dr1``)
  ``benches/zsweep.py`` measures the large-signal V/I of the pull-up at pad
  levels of VDD/4, 3VDD/8 and VDD/2 and of the pull-down (and ODT) at VDD/10,
  VDD/4 and VDD/2, over every coarse code and fine codes 0, 16, 32, 48 and 63,
  then searches the fine code near the best coarse code. The worst of the three
  levels nearest 50 ohm is:

  ======== ========== ======================= ========== ======================= =================
  Corner   zcu / zpu  Pull-up (ohm)           zcd / zpd  Pull-down (ohm)         Step (%/code)
  ======== ========== ======================= ========== ======================= =================
  tt       3 / 30     51.41 / 49.77 / 48.53   2 / 54     48.05 / 49.23 / 51.90   0.31, 0.26
  ss_hot   7 / 34     50.60 / 49.96 / 49.42   7 / 33     49.09 / 49.69 / 50.97   0.14, 0.18
  ss_cold  5 / 31     51.45 / 49.71 / 48.47   2 / 53     48.38 / 49.38 / 51.68   0.28, 0.26
  ff_cold  1 / 63     52.58 / 49.78 / 47.89   1 / 24     45.37 / 47.63 / 54.41   0.22, 0.73
  ======== ========== ======================= ========== ======================= =================

  At tt the coarse step from code 2 to 3 moves the pull-up by about 11% and the
  fine DAC moves it by 0.3% a code, so the fine range overlaps the coarse step.
  Two points are not met yet. The pull-up at ff_cold needs coarse code 1 at the
  top of the fine range, so the spare code at each end that the design review
  asks for is missing there, and the ff_cold pull-down passes 45 to 55 ohm by
  only 0.37 ohm. The recorded sweep over resistor corner, temperature and
  supply, and the corner ff with low resistors at 125 C, have not been run.

Calibration with ODT on and neighbours switching (``make dr2``)
  ``benches/trim_odt.py`` places the receiving slice at the far end of the
  channel with ODT on, cal asserted and both neighbours switching (PRBS15),
  with the DQ line's near end left undriven, and bisects each slicer's trim
  over 20 ns runs. It repeats the search with the slice cut from the channel.
  At tt vref stays at 0.450 V with cal asserted, so the terminated pad no
  longer pulls it down, and the trims found (17 and 18) equal the isolated
  ones. The match for slicer r rests on one tied step (8 of 16 decisions high
  at code 16 when isolated, 15 of 16 when terminated), so the surroundings
  move its decision point by less than one code. vref moves by 1.72 mV peak
  between cal asserted and released, against the 1 mV of the design review,
  because with cal asserted the selector ties vref to both slicers' input
  pairs and their kickback lands on it. The mean shift is 0.29 mV and the
  slicer input moves by 0.10 mV at the sampling edges. This is still open (a
  separate calibration tap or more capacitance on vref). The run took
  23 CPU minutes and was not made at ss_cold.

Strobe delay line sweep (``make dr5``)
  ``benches/dlysweep.py`` drives dqsamp with its sixteen loads from a
  differential strobe and sweeps every dly code. The delay runs from the
  dqst and dqsc crossing to the rising edge of ckr.

  ======== ============== ============== ============== ==========
  Corner   Range (UI)     Largest step   Smallest step  Monotonic
  ======== ============== ============== ============== ==========
  tt       2.20           20.3 ps        14.8 ps        yes
  ff_cold  1.78           15.0 ps        12.7 ps        yes
  ss_hot   2.72           24.0 ps        18.2 ps        yes
  ss_cold  2.46           20.9 ps        17.3 ps        yes
  ======== ============== ============== ============== ==========

  The range and step limits of the design review hold at every corner. At
  ss_cold the clock duty cycle falls to 42.4% and the ckr to ckf skew reaches
  23 ps, because the duty trims were set at tt. That is still open.

First lane
----------

The first lane ran at tt on transistors with the codes in
``benches/lane_codes.toml`` and gave 304 bits compared with no error, an eye of
344 mV and 0.76 UI at the far-end pad with tap code 4, and 14.2 pJ/bit (13.0 for
the DQ slice alone and 19.2 for the whole strobe path). The strobe samples
58 ps after the centre of the eye at the far-end pad, so dly code 12 would
centre it. It took 43 CPU minutes.

Limits not met yet
------------------

Each item is on the pending list. The figures are from the schematic at the
run named, and each attempt is given with what it gave.

vref shift with cal asserted (``make dr2``, tt)
  1.72 mV peak against the design review's 1 mV; the mean shift is 0.29 mV.
  The kickback changes so far were aimed at the trim references and the
  decision, not at this shift: a 12 x 0.5 um pair with 1.8 pF hold capacitors
  kicked vr0 by 13 mV, and an 11 x 0.35 um pair with 5 pF brought that down;
  an always-on gate in series with vr made the selector's kick common mode,
  where it had moved the decision by 10 mV. No change aimed at vref itself has
  been made yet (a separate calibration tap, or more capacitance on vref). Not
  run at ss_cold.

Strobe clock duty cycle at ss_cold (``make dr5 CORNER=ss_cold``)
  ckr duty cycle 42.4% and ckr to ckf skew 23 ps. The duty trims of the strobe
  path were set at tt (50.6% and 9.3 ps there), and no attempt at ss_cold has
  been made yet.

Coarse impedance margin at ff_cold (``make dr1 CORNER=ff_cold``)
  The pull-up needs coarse code 1 with the fine code at 63, so there is no
  spare code at that end; the pull-down passes 45 to 55 ohm by 0.37 ohm. One
  attempt: a 55% ballast instead of 60% gave 44, 47 and 55 ohm (too
  nonlinear) and was undone. The sweep over resistor corner, temperature and
  supply is not run.

txout supply power (``benches/deemph.py --pattern --tap 0``, tt)
  2.59 mA from vdd (4.7 mW) for the muxes, tap switches and predrivers against
  2.5 mW budgeted. The energy row is met (14.2 pJ/bit). No attempt at this
  power has been made yet.

Rise against fall skew at the pad (same run)
  The clock-to-pad delay of a falling edge is 14.7 ps longer than of a rising
  one (383.6 and 398.3 ps) against 5 ps in the jitter budget. One attempt: a
  wider pull-down predriver took it from 23 ps to 15 ps.

CI time (``.ci/run`` on a clean clone, 8 cores)
  40, 41 and 45 minutes of wall time in three runs against the 30 minutes aimed at,
  nearly all of it the lane at tt on one ngspice thread (about 40 CPU
  minutes, against about 6 in the plan). The lane was built with
  ``ngbehavior=hs``, KLU and a single shared zqdac, each of which is recorded
  above with what it saved; no attempt at the lane's speed has been made since
  it first ran.
