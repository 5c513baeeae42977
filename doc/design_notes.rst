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

Drawn output stage
------------------

The output stage is drawn by ``layout/txout.py`` as one row of 48 unit cells
(33, 8, 4, 2 and 1, one branch after another) over a row of logic gates that
holds the input buffers, the 2:1 muxes and one predriver block under each
branch. Each unit runs from vss at the bottom to vddq at the top: the pull-down
control fingers, the pull-down switch, the two ballasts stacked on either side
of the pad strap, the pull-up switch and the pull-up control fingers. The inner
nets of a unit run on tracks to both cell edges, so the units of one branch
abut into one branch with its nets strapped, as the schematic's m= devices are.
Each predriver feeds its branch at the middle unit. ``layout/reduce.py`` merges
the parallel fingers and units of Magic's extraction into m= devices, which
keeps the extracted netlist at the schematic's 218 devices (1,741 fingers) with
1,179 wiring capacitors.

Estimated wires against drawn wires
  The first drawing gave 60.4% UI of transmitter jitter at ss_hot (txdj,
  extracted). The logic row's met2 pin columns spanned whole gate cells, the
  met1 tracks spanned whole cells, and xn_b and xp_t ran side by side over
  200 um, so xn_b carried 75 fF and xp_t 84 fF against the 15 fF estimated,
  with 20 fF between them. Pin columns and tracks were cut to the span of their
  contacts, a static net now runs between the two data streams, and the
  selectors of the largest branch sit beside the mux: xn_b fell to 45 fF and the
  jitter to 16.3%. A run with every wiring capacitor taken out of the extracted
  netlist gave the schematic's waves, so the devices themselves matched.

Data reaching the mux after its clock
  With the drawn mux block the ev_t edge reached the mux about 4 ps after ck at
  ss_hot, where the schematic had 57 ps in hand, so the mux output followed the
  data and xn_b spread over 61 ps. The input inverters went from 1/2 to 2/4 and
  the buffers from 2/4 to 4/8 (ev_t time constant 60 to 37 ps). Predriver sizes
  now scale with the unit count plus four units for the drawn wiring. Larger
  muxes (9/18) loaded ev_t and gave 20.2%, and a 2/4 output driver in ser8 put
  the mux on its clock but gave 13.1% at ss_hot and 21.0% at ss_cold with 28 ps
  of rise against fall skew.

Transmitter jitter on the drawn stage
  Each attempt below was a txdj run (``signoff sim signoff/dq.toml txdj``,
  schematic blocks with txout extracted, tap 0, 71 crossings of 162 bits)
  after a change of drawing or sizing. The kept design is the row marked
  kept. Its stage row (``signoff sim signoff/txout.toml stage``, same
  netlist) gave 10.98% UI at ss_hot and 9.91% at ss_cold with txctl, zqdac
  and pad on the schematic, and gives 10.09% and 9.89% on txout alone (see
  the stage row on txout alone below), inside the 11% line, while tx_dj,
  which has the real ser8 and txclk ahead of the stage, stays open.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - ss_hot
       - ss_cold
     * - First drawing
       - 60.44%
       - not run
     * - Pin columns and tracks cut, static net between xn_b and xp_t
       - 16.34%
       - not run
     * - Predrivers sized for 2 more units
       - 15.29%
       - not run
     * - Predrivers sized for 4 more units
       - 14.67%
       - not run
     * - 2 more units and 9/18 muxes
       - 20.18%
       - not run
     * - Input inverters 2/4, buffers 4/8
       - 13.13%
       - not run
     * - Inputs as above, predrivers for 2 more units
       - 12.84%
       - not run
     * - Inputs as above, predrivers for 4 more units (kept)
       - 11.76%
       - 12.91%
     * - Kept, with first predriver gates at 1.5 um at least
       - 11.42%
       - not run
     * - Kept, with 3/6 and 6/12 inputs
       - 11.98%
       - not run
     * - Kept, with ser8's output driver at 2/4
       - 13.06%
       - 21.03%
     * - Kept, with 1.5/3 input inverters
       - 12.43%
       - 14.30%

Lane on the drawn stage
  The lane bench of the clean-clone CI run of eacedc3 (schematic blocks with
  txout extracted, codes trained on the model) against the last lane on the
  schematic (CI of 86f4f55). Every run compared 256 bits with no error. At
  ff_cold the eye went from 409.2 mV and 0.792 UI to 380.6 mV and 0.798 UI,
  the model error from 2.39 to 9.30% and the sampling difference from 0.032
  to 0.028 UI (2355 CPU s).

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ss_cold
     * - Eye height (mV)
       - 349.2 to 347.0
       - 348.7 to 286.5
       - 334.8 to 277.5
     * - Eye width (UI)
       - 0.679 to 0.681
       - 0.785 to 0.684
       - 0.726 to 0.488
     * - Model eye height error (%)
       - 4.48 to 1.00
       - 3.43 to 8.47
       - 2.75 to 6.12
     * - Sampling against the model (UI)
       - 0.026 to 0.023
       - 0.007 to 0.049
       - 0.007 to 0.061
     * - Energy (pJ/bit, DQ, strobe)
       - 14.43, 13.23, 19.31 to 15.40, 14.00, 22.39
       - row at tt only
       - row at tt only
     * - Lane CPU (s)
       - 1708 to 1901
       - 1475 to 1647
       - 1630 to 1774

  The eye at the slow corners lost what the stage's jitter took (tx_dj), and
  at ss_cold the model trained tap 0 where the other corners took tap 4. The
  model sums pulse responses and so carries none of the stage's
  data-dependent mux timing, which is why its width (0.711 UI) and its
  sampling point part from the lane at ss_cold. The ss_cold eye width and the
  sampling agreement are listed as open.

Vref centred on a vsel tap
  With the model parameter files regenerated from block runs with txout
  extracted, the small_eye case of the logic bench (ss_cold file, 80 mV eye)
  trained vref to vsel 18 (400.4 mV) in an eye of 353.3 to 433.2 mV, 7.15 mV
  from its centre against the 7 mV that the case allows (CI run of eacedc3).
  Training counted the trim steps that still passed above the top vsel tap of
  the window and below its bottom tap, but used them only to choose between
  the two middle taps of an even window, and then returned the trims to the
  offset trim's codes. The threshold therefore always sat on a vsel tap, up
  to half a tap (6.7 mV) from the centre. Training now works out the centre
  from both fine edges in trim steps from the chosen tap, taking a vsel tap
  as 5.5 trim steps (5.51 to 5.62 in the four corners' parameter files), and
  moves both trims of the DQ by that step, rounded. The step holds through
  the final dly sweep and word alignment and is then written into the trim
  codes, and a time-out clears it. The bench now checks each slicer's
  decision level (vref, trim and offset in the model) rather than the vsel
  tap alone. The case trains slicer levels of 395.0 and 394.8 mV, 1.79 and
  1.60 mV from the centre, and the delay-jump fault fails the bench with 4
  failed checks (logic bench on the model, ``signoff sim`` of the working
  tree). Of the corners' trained codes for DQ 0, only ss_hot changed (trims
  16 and 12 to 14 and 10, model margin 0.316 to 0.324 UI). No bench has a
  training time-out case, so the path that clears the step is not exercised.

Replica against the drawn fingers
  The drawn unit is built from fingers (2.3 um P and 1 um N control fingers,
  4 um and 2 um switch fingers) that sit in other model bins than the
  schematic's single wide devices, which zqrep's copy of the unit keeps. On
  the extracted stage zcal calibrates to 51.84 and 52.59 ohm at tt, 51.27 and
  51.28 at ss_hot, 52.70 and 52.23 at ss_cold and 53.28 and 54.98 at ff_cold
  (pull-up and pull-down, farthest level from 50 ohm), against 48.42 and
  47.01 ohm at tt on the schematic. With both units written as the drawn
  fingers, tt, ss_cold and ff_cold came back to 48.34 and 47.11, 48.34 and
  47.46, and 47.05 and 54.59 ohm, but at ss_hot the unit at the top code
  (2370 ohm) left no fine code in hand and calibration timed out to the safe
  codes (64.2 and 69.7 ohm). The replica keeps its wide devices until the
  coarse range has a spare code at ss_hot.

Stage row on txout alone
  The stage bench held txctl, zqdac and pad, which have no layout, so signoff
  held the stage row to the schematic. The bench now holds txout alone, and
  the pad and channel are bench parts. Every txctl output is a bench source.
  vctlp, vctln and the finger lines that txctl passes them to sit at the
  zqdac's output level behind its output resistance, both measured on the
  zqdac schematic by ``benches/zqdac_rout.py`` with 0.1 uA pushed in each
  way.

  .. list-table::
     :header-rows: 1

     * - Corner
       - vctlp
       - vctln
     * - ss_hot (zpu 34, zpd 33)
       - 0.2171 V, 66.3 kohm
       - 1.5101 V, 76.8 kohm
     * - ss_cold (zpu 31, zpd 53)
       - 0.2437 V, 59.5 kohm
       - 1.6421 V, 43.7 kohm

  Behind that resistance alone a finger's kick would sit on a control line
  for hundreds of nanoseconds, so each line also takes the MIM hold
  capacitors that zqdac and txctl place on it, read from their schematics.
  txctl's transmission-gate resistance, its wire estimates and the coupling
  between lines through its gates are left out. A test current of 1 uA bent
  vctln by 1.1 to 2.3 mV, so the measurement uses 0.1 uA. The stage row gives
  10.09% UI at ss_hot and 9.89% at ss_cold on the extraction (design runs of
  ``signoff sim signoff/txout.toml stage``, and a ``signoff run --only spec``
  of the configuration that judged the row on the layout at both corners).

Transient operating point on the stage bench
  The first ss_hot run of the stage on bench sources stopped on a singular
  matrix at the operating point, and ngspice's fallback transient operating
  point had not finished after 15 CPU minutes. The data and clock sources
  passed max(x,0)/R+min(x,0)/R, which has no slope when source and pin are
  equal, so the stage's input pins floated at DC. The sources now pick the
  pull-up or pull-down resistance with a condition, and the operating point
  converges by gmin stepping. The earlier bench with txctl and zqdac on the
  schematic also started from a transient operating point. It gave 10.98% UI
  at ss_hot, and 10.57% with the source mended.

Rearranged output stage
-----------------------

The first drawing's jitter was first attributed by net group. The txdj run at
ss_hot and ss_cold was repeated on the extraction of that drawing with the
wiring capacitance of one group taken out at a time. Each cell gives dj_pct,
the rising less falling crossing offset and the largest node time constant.

=============================================== ======================== ========================
Case                                            ss_hot                   ss_cold
=============================================== ======================== ========================
Extraction as drawn                             11.76%, -0.67 ps, 141 ps 12.91%, -14.76, 157 ps
Full-rate mux nets xn_b, xp_t (104 fF) removed  12.66%, +14.30, 135      15.75%, +31.27, 153
Predriver nets (513 fF) removed                 7.98%, +2.16, 124        11.00%, -27.39, 135
Units' inner nets removed                       11.78%, +1.89, 141       12.20%, -12.10, 157
Control and code lines removed                  10.33%, -5.05, 124       10.91%, -9.70, 130
Other nets removed                              9.93%, +1.76, 137        10.58%, -12.23, 152
Schematic                                       7.70%, +2.73, 87         6.62%, -1.59, 84
=============================================== ======================== ========================

The predriver nets took most of the rise at ss_hot. Taking out the mux nets
alone made the jitter worse, because the pad's rise against fall balance flipped
sign, so the new stage was balanced on the skew as well as on the node time
constants. The runs with every group removed and with the unmerged extraction
did not finish. No cause outside the plan showed, so nothing beyond the plan
was changed for it.

The rearranged stage is on the schematic only, with estimated wiring (40 fF on
ck_g and ckb_g, 30 fF on each retimed stream, 5 fF on each predriver node and
4 fF a unit on the units' inner nets). ser8 now launches ev, od and the
inverted post streams on the rising edge of ck, and txout retimes them, gates
its clock with oe and gives each branch its own mux.

=============================== ========================= ==================================
txdj figure                     First drawing, extracted  Rearranged stage, schematic
=============================== ========================= ==================================
dj_pct, ss_hot and ss_cold      11.76 and 12.91           6.01 and 4.80
Rising less falling offset (ps) -0.67 and -14.76          -0.03 and -3.50
Largest node time constant (ps) 141 and 157               94.8 and 96.1 (xb1 pd1)
Data lead over the mux clock    4 to 12 ps (ss_hot)       168.7 and 143.8 ps (od_r)
Launch to latch output (ps)     none                      903.7 and 909.9
Flop clock to output (ps)       none                      307.4 and 332.6
=============================== ========================= ==================================

Clock gate with a NOR on ckb
  ck_g was ck through a NAND and an inverter, and ckb_g was ckb through a NOR
  and an inverter. ckb_g fell 56 to 70 ps after ck_g rose at ss_hot, and txdj
  gave 23.5% UI with 19.6 ps of skew and 10 ps of even against odd error.
  ckb_g is now ckb through an inverter and then a NAND with the enable, so
  each edge passes one rising and one falling stage of the same kinds on both
  sides, and the pair lands within 5 ps at ss_hot and ss_cold.

Clocked inverters in the branch mux
  The first mux was four three-high clocked inverters, the clock devices at d
  and shared by the main and post stream of each half. The inner node of the
  side that was off floated, sat at -0.25 V or at 0.8 V depending on the bits
  before, and shared its charge with d when the clock opened. An edge after a
  single bit came 25 to 30 ps earlier than one after a longer run at d itself,
  and txdj gave 21.4 and 13.2% UI. Smaller inner diffusions took only 6 ps
  off. The tap bit now enables one of two tri-state inverters in each half,
  whose output is always driven, and a transmission gate on ck_g and ckb_g
  passes that half to d. The run-length effect at d fell to 3 ps.

Pad rise against fall skew on the new mux
  The off edges were scaled as before. With skew given as rising less falling
  offset at ss_hot and ss_cold, all with the mux and first stages of the small
  branches sized for 12 units:

  1. Predrivers as in the first stage: -28.5 and -23.5 ps, dj_pct 12.84 and
     10.35.
  2. Pull-up off edge 1.3 times: +8.2 and +12.7 ps, dj_pct 8.35 and 7.90.
  3. Pull-down off edge 0.8 times: -11.3 and +3.3 ps. The pull-down moves
     ss_cold about half as much again as ss_hot.
  4. Pull-up 1.3 and pull-down 1.25 times: -14.6 and -1.6 ps, dj_pct 9.45
     and 6.97.
  5. Pull-up 1.21 times: -4.6 and -9.6 ps, dj_pct 6.50 and 5.96.
  6. Pull-up 1.24 and pull-down 0.96 times, with larger retimer outputs:
     -0.03 and -3.50 ps, dj_pct 6.01 and 4.80. This sizing is kept.

Small branches at the time constant line
  With widths in proportion to the units plus four, the d, pu1 and pd1 nodes
  of the 1, 2 and 4-unit branches reached 106 to 130 ps, because their 5 fF
  of estimated wiring does not shrink with the devices. Their mux and first
  two predriver stages are now sized as for 12 units, which holds every node
  below 97 ps. The last stage still scales with the units.

Retimer latch delay
  The first bound put ser8's launch to the latch output within 900 ps. The
  latch opens on ck_g, about 110 ps behind ck, and three sizings of the latch
  gave 901 to 922 ps while the data still led the mux's own clock by over
  140 ps. The bound left out the clock gate's insertion delay, so the latches
  are now held by each branch's data lead over its mux clock (at least
  100 ps at ss_hot and ss_cold), and txdj prints the launch-to-latch time as a
  figure without a limit.

Held stage in the static benches
  The impedance and de-emphasis benches now clock the stage for four periods
  and stop ck high before they measure. A pad step inside one transient
  kicked the control lines by 3 to 5 mV, which the zqdac's output takes
  microseconds to recover, so each pad level is its own transient from its
  own operating point. The od and odp flops are set to the held data at the
  operating point, because a state picked by the solver flipped d on the first
  clock edge and left the control lines 20 mV off.

Circuit faults on the rearranged stage
  In the clean-clone CI run of e1b083b every specification row was met (23
  of 23) but two of the four faults were not caught. With the 8-unit
  branch's tap pins swapped, the de-emphasis bench refused the stage instead
  of measuring it, because its held-point check held each branch's predriver
  to the rail that its tap bit selects and found xb8's d at 0 V at tap 0.
  The check now holds what the bench sets, the four retimed streams and the
  stopped clock pair, and takes any branch's predriver at either rail, so the
  miswired stage is measured (tt, design run on a patched copy: range 2.82 dB,
  smallest step -8.22 dB, launch level 40.2% of VDD). With the slow pull-up
  predriver the strobe transmitters started late after the park and settled
  over about seven periods, so the transmit-pair run at ss_hot gave 11 ck and
  8 far-end strobe edges and the chain stopped before the model's eye width
  had a value. The block runs now count the launch edges and the far-end
  edges that keep their offset within 5 ps of the settled run, write both
  into the model's parameters (strobe_edges), and the model closes its eye
  with the reason when an edge is lost. On a patched copy of the cut stage
  the model bench gave 2 of 5 edges lost at ss_hot and an eye width of 0 UI
  at ss_hot and ss_cold (model, design runs), and the miswired branch gave a
  smallest step of -8.224 dB at tt (deemph, design run). At ss_hot the
  strobe delay table of the slow pull-up missed its bit weights by 27.2 ps
  and stopped the chain until a strobe that lost edges was allowed to leave
  that table out, as the model does not use it then.

Retimers at the fast corner (``make txdj CORNER=ff_cold`` and ``CORNER=tt``)
  ser8 launches on the rising edge of ck, and the retimers close on the
  rising edge of ck_g, which the clock gate delays, so at the fast corner the
  next launch comes soonest after the closing edge. txdj prints each
  retimer's setup and hold against that edge (worst over the run, ps):

  ========== ================= ================= =================
  Retimer    ff_cold before    ff_cold after     tt after
  ========== ================= ================= =================
  ev         868.7 / 79.7      860.0 / 96.3      810.2 / 119.5
  evp        890.1 / 62.2      882.0 / 70.8      857.1 / 91.5
  od         906.9 / 62.5      890.2 / 79.4      853.1 / 95.7
  odp        850.1 / 75.4      841.5 / 92.7      797.3 / 122.7
  ========== ================= ================= =================

  Before is the stage of 68fdda1 and after the cut stage. Every hold is above
  the 50 ps the design keeps, so nothing was changed for it. At ff_cold the
  cut stage gives dj 4.39% UI and a pad skew of -3.25 ps, and at tt 3.96%
  UI and +0.67 ps.

Supply split of the stage (``benches/deemph.py --pattern``, tt, tap 8)
  The pattern run gives every group of txout its own ammeter on vdd, and an
  ammeter at the driver of each of ck_g, ckb_g, pug and pdg, whose charge on
  the rising edges is taken out of its driver's group. The groups add up to
  the measured vdd power within 0.1% in every run below. Figures in mW, on
  the schematic:

  ========================== ======== ======= ====================
  Group                      Before   After   Review's estimate
  ========================== ======== ======= ====================
  Clock gate inner nodes     0.699    0.728   0.5
  ck_g and ckb_g lines       1.233    0.837   about 2
  Retimers                   0.909    0.742
  Branch muxes               1.199    0.822
  Predriver fronts           2.288    1.750
  Last predriver stages      0.562    0.431   1.4 with their inputs
  Switch gate lines          2.583    2.567   4
  Total                      9.471    7.877   5.8 floor
  ========================== ======== ======= ====================

  Before is the stage of 68fdda1 and after the kept sizing, both with the
  clock gate of 68fdda1, whose xick takes 0.297 mW of the first row. The fronts include the charge of the last stages' inputs (pu2 and pd2,
  about 450 um of gate over the five branches after the cuts), which is the
  larger part of that group. The switch gate lines are the floor of this
  driver, near 2.6 mW rather than the 4 mW of the review's count. At ss_cold
  the same run gives 8.163 mW before and 6.807 mW after, with 2.237 mW in the
  switch gate lines.

Power cuts held against txdj (tt power, ss_hot and ss_cold txdj, schematic)
  Each attempt was a design run of the pattern run at tt and of txdj at both
  slow corners, from a copy of the tree. Skew is the rising less falling
  offset at the pad, and every node stayed under 100 ps unless said. The
  first four attempts ran with one of the clock gates of the next note.

  1. Small branches' mux and first stages floored at 8 units instead of 12,
     transmission gate PMOS 2.5 times the NMOS instead of 3.5: 8.62 mW, skew
     +14.7 and +14.7 ps, dj 8.21 and 7.30% UI. The smaller gates slowed d's
     rise.
  2. Tri-state PMOS 3 times the NMOS instead of 2.4: 8.74 mW, skew +2.1 and
     -3.3 ps, dj 5.52 and 5.15% UI, largest node 94.9 and 97.6 ps (xb1 pd1).
  3. Last two pull-up and pull-down stages at 0.8 times, then the clock
     drivers and retimer outputs at 0.75 times: 8.26 mW with skew +6.1 and
     +6.3 ps, then 8.01 mW with skew +4.2 and -1.6 ps, dj 6.63 and 5.44% UI,
     largest node 88.6 and 88.2 ps.
  4. Muxes and first stages at 0.8 times: 7.58 mW, but xb1's pd1 reached
     101.1 ps at ss_cold. With the AOI back at its size, 7.63 mW and skew
     +7.5 and +7.4 ps. With the pull-up off edge at 0.94 times, 7.58 mW, skew
     -1.1 and +1.4 ps, dj 5.91 and 5.02% UI.
  5. The sizes of attempt 4 behind the clock gate of 68fdda1, with its
     drivers: 7.88 mW, skew +0.4 and +4.8 ps, dj 4.81 and 5.05% UI, largest
     node 89.3 and 88.2 ps, data lead 196.7 and 173.2 ps, and the far-end
     strobe's high pulse 508.7 ps at ss_cold. This sizing is kept.

  The lane at tt in the clean-clone CI run of 0489b07 gives 16.44 pJ/bit
  (DQ alone 15.09, strobe alone 21.61) against 17.33 before the cuts, still
  0.44 pJ/bit above the 16 pJ/bit stretch figure. The DQ's txout takes 3.94
  pJ/bit of it from vdd (7.88 mW at 2 Gb/s), of which the switch gate lines
  are 1.28, and the signalling through both terminations from vddq takes
  most of the rest.

  txout stays above the 7 mW aimed at and the 5.0 mW of the power budget,
  and the pending item txout_power keeps the best figure. What is left above
  the switch gate lines is spread over every group, and the next cut that
  the time constants allow is in the fronts' charge of the last stages.

Clock gate in the first gate
  With oe low the gate of 68fdda1 still clocks xick on ckb, 0.297 mW of the
  stage's 1.03 mW in a pattern run with oe low and ck running (tt). The kept
  sizing draws 0.847 mW there, 0.189 mW in the clock gate and 0.623 mW in
  the retimers and muxes, because the ev latches stand open and pass ser8's
  data. Three
  gates with the enable in the first gate of both paths were tried, and none
  is kept (pending item clock_gate_first):

  1. A NOR with the enable on ckb, stopping ck_g low: the clock power went,
     but the ev latches were then transparent and passed ser8's data to the
     muxes, 0.71 to 0.77 mW with oe low.
  2. A NOR with the enable on ck and a NAND with it on ckb, the enable latch
     open while ck is high, stopping ck_g high where every retimer is opaque:
     0.000 mW with oe low and the data running, and txdj met its rows at both
     slow corners (dj 5.91 and 5.02% UI with attempt 4's sizes). But the
     model bench's block runs at ss_cold stopped on "code 32: 0 ckr edges
     for 4 strobe edges": the far-end strobe's high pulse fell to 471 to
     477 ps (500.6 and 501.0 ps with the gate of 68fdda1), and dqsdly passes
     no pulse much shorter than 500 ps at its long codes (pending item
     strobe_min_pulse). The NOR loaded ck with 24.3 um of gate against the
     NAND's 13.1 um on ckb, and the strobe pair hangs both its txouts on cq
     and cqb from 3.4/6.8 inverters.
  3. The same gate with dummy gates that equal the pins' loads: 482 to
     485 ps. With ckb_g's inverter PMOS at 15.5 um instead of 17, 491 to
     493 ps and code 63 still short of edges. At 14 um the strobe passed
     (501 to 504 ps), but the data pad's skew went to -7.8 and -9.6 ps and
     its even bit to 504.7 and 512.6 ps, outside the 5 ps skew budget.

  The DQ's txout and the strobe pair's take the same cell behind clock
  drivers of different strength, and a gate whose two paths are built of
  unlike stages gives them different duty errors. The gate of 68fdda1, whose
  two paths pass one NAND and one inverter each, kept both, so it stays until
  a first-gate enable of the same symmetry is drawn.

Rearranged stage drawn
----------------------

``layout/txout.py`` draws the rearranged stage in 309.5 by 221.2 um
(68,480 um2). A horizontal logic spine of two gate rows carries the bundle
(ck_g, ckb_g, ev_r, od_r, evp_r, odp_r) on six adjacent met3 tracks between
them, with the clock gate and the four retimers at its left end where the
streams enter. The units, 10.0 by 46.07 um each, stand in rows above and
below the spine. The 33-unit branch takes two rows on each side in nine
columns, with its mux in the upper gate row and its predrivers in the lower
one, and each tap branch takes one row beside its own mux and predriver.
Each unit has its pull-down control fingers in three pairs of rows around the
substrate ties, the pull-down switch, both ballasts side by side on a met1
pad strap, then the pull-up switch and control fingers around the well tie,
every finger at the schematic's size. DRC is clean in the KLayout deck and in
Magic's full rules, and LVS matches cells/txout.spice less its estimated wire
loads (347 merged devices, 31 ports). The farthest unit of the 33-unit branch
lies 102.7 um from its mux, against about 60 um aimed at; the tap branches'
lie 32.8 to 57.1 um from theirs.

Wiring against the estimates
  The first version gave 7,799 fF of wiring capacitance, because every unit
  carried full-height met2 columns for its inner nets. Columns cut to their
  own rows and met4 drops onto the switch gate tracks gave 6,193 fF, the
  drawing that is kept. The wiring stays two to three times the schematic's
  estimates (fF, sums of the extraction's capacitors on each net):

  ========================  ==========  =============  ========
  Net                       Estimate    First version  Kept
  ========================  ==========  =============  ========
  ck_g, ckb_g               40, 40      122.5, 127.4   121.4, 126.3
  ev_r, od_r                30, 30      61.8, 79.2     60.3, 78.0
  xb33 up1, dn1             132, 132    584.9, 871.3   285.5, 634.7
  xb33 pug, pdg (wire)      54.5, 54.5  405.6, 361.5   141.0, 123.4
  xb8 d                     5           16.1           17.3
  ========================  ==========  =============  ========

  Of xb33's dn1, 424 fF is coupling to vss: each pull-down control row has
  its dn1 track 0.19 um from a vss rail.

Timing on the extraction (design runs, txdj and the stage bench)
  The stage misses its timing on the kept drawing. Three sizings were run
  (ss_cold, then ss_hot):

  ==========================  ===============  ===============  ===============
  Figure                      Schematic sizes  Attempt 1        Attempt 2
  ==========================  ===============  ===============  ===============
  txdj dj_pct (% UI)          24.42, 20.14     30.44, 25.62     22.19, 13.24
  Data lead (ps, >= 100)      -12.2, +61.4     -61.2, +16.1     +53.5, +89.2
  Flop clock to output (ps)   471.8, 412.8     531.2, 460.5     325.4, 301.7
  Largest node (ps, <= 100)   148.8, 146.1     136.2, 127.1     155.2, 126.6
  Pad skew (ps, within 5)     +0.46, -5.94     -6.88, -11.86    +26.19, +9.72
  Retimer hold (ps)           27.7, 46.8       45.5, 57.3       48.7, 65.5
  ==========================  ===============  ===============  ===============

  Attempt 1 took the clock drivers to about 1.6 times, the retimer outputs to
  14/28, the mux to 11 times the front factor and the small branches' front
  floor from 8 to 12 units. The larger mux inputs loaded od_r, and the
  flop's weak master inverter (0.84/1.68) now had to drive a larger slave
  through its pass gate, so the flop slowed. Attempt 2 kept the mux and
  fronts and took the flop's master to 2/4, its pass gate to 3/3 and its
  slave to 6/12, the latch's inner stages to 3/6 and 6/12, both retimer
  outputs to 14/28 and the clock drivers to about 1.3 times. The flop met
  its 400 ps and the hold its 50 ps at ss_hot, but the mux outputs d stayed
  at 127 to 155 ps, because d carries 16 to 29 fF of wire and follows
  ck_g's slow edge (68 to 75 ps), and the pad's rise against fall skew grew
  to +26.2 ps at ss_cold. Neither attempt is kept, so the schematic's sizes
  stand. The stage bench on the kept drawing gives 38.14% UI at ss_cold and
  21.34% at ss_hot, with mux outputs of 134 to 175 ps and ck_g at 98.5 ps,
  and the even bit 475.7 ps long at ss_cold.

  The signoff/dq.toml benches went on simulating txout's schematic with its
  estimated wire loads until the retimers below were rebuilt.

Retimers too slow on the extraction
  The stage bench's waves on the kept drawing (ss_cold) showed where the
  jitter came from. ck_g rose 220 to 237 ps after ck and ckb_g 704 to 719 ps
  after it, but od_r rose 701 to 711 ps after ck, with ckb_g, and ev_r fell
  206 to 214 ps after it, with ck_g. Both retimed streams changed while their
  mux was passing them, so the pad's crossings spread over 190 ps. The latch
  took 480 to 510 ps from opening to ev_r, because its transmission gate
  charged m from ser8's output, about 5 kohm at ss_cold, and the flop took
  330 to 475 ps from ck_g to od_r through a 0.84 um master inverter, a
  transmission gate and two inverters.

  Each retimer now takes its stream through a clocked inverter, so m is
  driven from the retimer's own supply. The latch is that inverter, one
  inverter with its keeper and the output inverter (12/24). The flop's slave
  is a clocked inverter (4/8) from m straight to the output inverter (12/24),
  with a small keeper, so ck_g reaches od_r through two stages. On the
  extraction (design runs, clock gate unchanged) the stage bench gave 9.73%
  UI at ss_cold and 9.16% at ss_hot, against 38.14 and 21.34, and txdj gave
  8.62 and 8.25% UI with a data lead of 150.7 and 171.0 ps and the flop's
  clock to output at 237.6 and 245.5 ps.

  With the same clock gate the chain at ss_cold lost one of four strobe edges
  at the far end (lane bench, design run), because the extracted stage's even
  bit was 491 ps long and the strobe's high pulse follows it, and the strobe
  path drops a pulse under 500 ps at dly 63. The even bit starts on ck_g's
  rise and ckb_g's fall, so the drivers of those two edges were tried at both
  slow corners (stage bench, ss_cold then ss_hot, extraction; NMOS of xgck,
  PMOS of xick and xbck, NMOS of xbckb):

  ===========================  ===============  ===============  ===============
  Clock gate                   dj_pct (% UI)    Even bit (ps)    Pad skew (ps)
  ===========================  ===============  ===============  ===============
  8, 13.5, 22.5, 25            9.73, 9.16       491.0, 492.3     +1.77, -1.47
  10, 13.5, 30, 25             12.04, not run   520.5, not run   +15.95, not run
  8.5, 13.5, 25, 25            7.62, 7.21       500.9, 500.8     +6.92, +3.05
  9, 13.5, 22.5, 25            9.07, 7.93       493.8, 494.2     +2.42, +7.89
  9, 13.5, 26, 25              7.92, 7.45       505.7, 505.4     +10.09, +5.69
  9, 16, 26, 28                10.01, not run   518.0, not run   +4.77, not run
  8.5, 15.5, 24, 25 (kept)     7.63, 7.61       503.9, 502.3     +2.65, +6.74
  ===========================  ===============  ===============  ===============

  The second to fourth rows ran with the stage bench's source table measured
  on the schematic, the others with the one measured on the extraction of the
  unchanged clock gate. A stronger ck_g rise alone moved only the even bit's
  falling edges, so the pad's rise against fall skew grew with it. Widening
  xick's PMOS with it moves ckb_g's fall too, and the kept sizes give both
  edges of the even bit. With them the strobe kept its four edges in the chain
  at ss_cold.

  Two inverters in front of each retimer's input were tried for hold, with
  the clock gate of the table's third row. txdj measures the hold at the
  retimer's pin against ck_g, where the inverters add no delay, and gave
  38.8 ps at ss_cold, so they were not kept and the hold stays listed.
  Moving both predriver fronts of each tap branch next to its mux's
  transmission gates took d's wiring from 17 to 13 fF and its time constant
  from 118 to 106 ps at ss_cold, but the stage bench gave 8.20% UI and a pad
  skew of +9.94 ps there, so that order was not kept either.

  On the kept drawing the clean-clone CI run of ca85af8 gives 7.71 and 7.63%
  UI at ss_cold and ss_hot in the stage bench, and 8.46 and 8.48% UI in txdj
  on the same extraction, so the two agree within 0.9% UI. The pad's rise
  against fall offset is +3.90 and +2.42 ps in txdj, but +2.35 and +6.70 ps
  in the stage bench, whose four streams share one mean launch.

  The rebuilt retimers and clock gate cost power. ``make power`` at tt, which
  runs on the schematic with its estimated wiring because the extraction is
  flat, gives 8.048 mW from vdd against 7.877 mW: clock gate 0.743, clock
  lines 0.912, retimers 0.823, muxes 0.821, fronts 1.750, last stages 0.434
  and switch gate lines 2.565 mW. With oe low and ck running it gives
  0.928 mW (design runs).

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

Impedance over the first coarse codes (``make dr1``)
  ``benches/zsweep.py`` measures the large-signal V/I of the pull-up at pad
  levels of VDD/4, 3VDD/8 and VDD/2 and of the pull-down (and ODT) at VDD/10,
  VDD/4 and VDD/2, over every coarse code and fine codes 0, 16, 32, 48 and 63,
  then searches the fine code near the best coarse code. On the first fingers
  (a 3-bit code on each half), the worst of the three levels nearest 50 ohm
  was:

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

Pull-down bend at the low-resistor corners (DR34)
  On the 4-bit fingers the pull-down's V/I spread 9.21 ohm over its three
  levels at ff_cold (45.44 to 54.65 ohm at 1/23) and 10.56 ohm at ss, 1.71 V,
  -40 C with low passives (44.56 to 55.12 ohm). With the poly low the NMOS
  control device carries about 40% of the unit, and at VDD/2 it has 0.4 V
  across it with under 1 V of overdrive, so it leaves deep triode as the pad
  rises (26.99 against 20.2 ohm at VDD/10, and the switch 3.68 against
  2.04 ohm, at full gate drive). The attempts were made on a 48-unit
  pull-down leg alone, from operating points at the fine code where VDD/4
  reads 50 ohm, with the finger count taken as continuous (these decks are
  not benches and are not kept):

  ===================================== ============= ============= ==============
  Control fingers, ballast              ss -40 C low  ff_cold       ss_hot fingers
                                        fine 32 / 63  fine 32 / 63  at fine 32
  ===================================== ============= ============= ==============
  standard 1/0.5 um, 3.3 um (first)     11.57 / 8.61  9.45 / 6.85   8.7
  low-Vt 1/0.5 um, 3.3 um               8.93 / 6.94   7.03 / 5.50   7.5
  low-Vt 1/1 um, 3.3 um                 7.85 / 6.09   6.20 / 4.78   14.2
  low-Vt 1/1 um, low-Vt switch, 3.3 um  7.52 / 5.70   6.04 / 4.60   14.0
  low-Vt 1/1 um, 3.6 um                 6.69 / 5.21   5.25 / 4.08   17.9
  low-Vt 1/1 um, 3.9 um                 5.57 / 4.42   4.36 / 3.44   24.5
  ===================================== ============= ============= ==============

  A vctln floor of 0.85 vdd instead of 0.75 vdd took the spread at fine 8
  from 8.65 to 6.80 ohm (low-Vt 1/1 um, 3.6 um) but shrank the control
  width that the fine range covers from 1.37:1 to 1.17:1 at ff_cold, which
  would need a coarse step of under 11%, so it was not kept. The low-Vt
  switch took off 0.3 ohm for a larger leakage and was not kept either. The
  kept unit has low-Vt 0.5/1 um fingers (half the width of the 1/1 um rows,
  so that one coarse step is small) and a 3.45 um ballast. It needs about 33
  to 46 of these fingers at ss_hot, which a base of five and a 5-bit code
  give. The calibrated pull-down then spreads 5.87 ohm at ss, 1.71 V, -40 C with
  low passives and 4.49 ohm at ff_cold (table below).

Fine range against the coarse step (DR34)
  The first unit had one base finger and a code of 1, 2, 4 and 8 fingers, so
  at codes 0 to 2 one coarse step changed the control width by half or a
  third, and at tt the fine range spanned 0.87 coarse steps at code 0 and
  1.19 at code 1 (``make dr1`` ends on the 4-bit fingers). The pull-up now has
  a base of four 1.15 um fingers and the pull-down a base of five 0.5 um
  fingers, and over every coarse code the fine range spans at least 1.64
  coarse steps at the six corners below (``make dr1``, ends of every code at
  the middle level, smallest at code 0 of the ff_cold pull-down). The pull-down code widened to 5 bits, so
  txctl, zqrep, the slices, the logic's ZDOWN register and calibration, and
  the model's pull-down tables (2048 entries) changed with it.

Coarse test point (DR34)
  Calibration tested the coarse code at fine code 32 and moved it again only
  on a fine result of 0 or 63, so with a fine range of r coarse steps the
  result could land anywhere from 32 - 64/r to 31. It now tests the coarse
  code at fine code 52 and moves it again on any fine result outside 8 to
  55, up to three times. On a synthetic parameter file whose fine range spans
  about 1.2 coarse steps (logic bench case narrow_fine), the old search
  would end at fine codes 3 and 5 and the new one ends at 48 and 50.

Settling of the replica's control lines (``make dr36``, DR36)
  ``benches/zqsettle.py`` runs zqrep with its own zqdac and rzq on
  transistors, steps the fine code by 16 and then switches on the top
  coarse bit of each half, and reads each control line at the comparator's
  clock, ZQ_SETTLE core cycles after the change (schematic):

  ======== ========================= ========= ============= ======== ================
  Corner   Event                     Step (mV) Largest (mV)  Tau (ns) Residual (mV)
  ======== ========================= ========= ============= ======== ================
  ss_hot   pull-up fine +16          -120.0    120.0         138      +0.01
  ss_hot   pull-up coarse bit 3 on   0         110.1         157      +0.03
  ss_hot   pull-down fine +16        +106.4    106.4         167      -0.09
  ss_hot   pull-down coarse bit 4 on 0         193.5         225      -0.41
  ss_cold  pull-up fine +16          -121.9    121.9         114      +0.01
  ss_cold  pull-up coarse bit 3 on   0         93.1          128      +0.01
  ss_cold  pull-down fine +16        +108.5    108.6         170      -0.07
  ss_cold  pull-down coarse bit 4 on 0         181.8         237      -0.41
  ======== ========================= ========= ============= ======== ================

  Half a fine step is 3.80 mV on vctlp and 3.39 mV on vctln at 1.71 V, so
  every residual at 1.28 us (160 core cycles) lies inside it. With the 16
  cycles (128 ns) that calibration used to wait, the same run at ss_cold
  left 40.2, 34.6, 51.3 and 111.4 mV, 10 to 33 half steps. The replica has a
  DAC of its own. On the byte lane's shared lines the same DAC would drive
  every txctl's hold capacitors (3.2 pF on vctln and 3.2 to 8 pF on each
  enabled finger line). The same run with the four txctl of the lane deck on
  the lines (``benches/zqsettle.py --loads 4`` at ss_hot, 706 CPU s) gave
  time constants of 2.7 to 6.4 us and a coarse kick of 737 mV, about 28 us
  when scaled to the eighteen txctl of a byte lane. Calibration therefore
  drives the replica's own DAC, and the byte lane's DAC takes the results at
  the end. Those lines then need about 5.4 of their time constants (160 us)
  before the last coarse bit's kick lies within half a fine step. A wait of
  20,000 core cycles at the end of calibration was tried, but the model runs
  every DQ through it, and each calibration case of the logic bench went
  from about 10 s to about 100 s, so the wait is left to the user for now
  (pending item zq_lane_settle). The model's comparator takes the slowest
  time constant of the chain's own run at its corner (zq_settle_s, 237 ns at
  ss_cold), and calibration's time-out grew from 4,096 to 32,732 core cycles.

Codes that every bench uses (``make zcodes``)
  benches/zcodes.toml held the zsweep bench's codes nearest 50 ohm, which
  were not the codes that calibration chose (zcd 2 with zpd 63 at ss_cold
  against 3 with 28). ``make zcodes`` now runs calibration on the model from
  zqrep's block runs at the four corners and writes the table, and
  tests/test_zcodes.py compares it with the target's saved output
  (tests/cases/zcodes.txt).

Impedance calibration at six corners (``make dr1``)
  Each row is a design run of ``make dr1`` on the schematic: the coarse
  codes' fine ends over every code (``benches/zsweep.py --ends``), then
  calibration on the model from zqrep's block runs at the corner and the V/I
  of txout at the codes it found (``benches/zcal.py --spans``). A crossed
  corner has no parameter file of its own, so the typical one stands in for
  the keys that calibration does not read. Range is the fine range in coarse
  steps, smallest over every code and at the chosen code. Margin is the
  nearest level's distance inside 45 to 55 ohm.

  ================ ========= ===================== ====== ========== ========= ===================== ====== ========== ======
  Corner           zcu/zpu   Pull-up (ohm)         Spread Range      zcd/zpd   Pull-down (ohm)       Spread Range      Margin
  ================ ========= ===================== ====== ========== ========= ===================== ====== ========== ======
  tt               4/39      51.13/49.62/48.47     2.65   1.92, 3.89 7/46      47.93/48.75/50.50     2.57   1.82, 4.23 2.93
  ss_hot           13/42     50.48/49.87/49.35     1.12   1.92, 8.11 30/45     48.60/48.97/49.72     1.12   1.90, 12.7 3.60
  ss_cold          9/39      51.22/49.60/48.45     2.77   2.34, 8.61 8/51      48.17/48.81/50.14     1.97   2.03, 5.52 3.17
  ff_cold          1/30      52.07/49.22/47.26     4.81   1.82, 2.06 1/41      46.93/48.31/51.42     4.49   1.64, 1.77 1.93
  ss 1.71 -40 low  5/46      53.59/48.69/45.74     7.85   2.41, 7.05 4/38      46.48/48.18/52.35     5.87   2.10, 3.73 0.74
  ff 1.71 125 low  3/38      51.45/49.90/48.65     2.80   1.91, 3.16 9/47      48.16/48.69/50.74     2.58   1.77, 4.78 3.16
  ================ ========= ===================== ====== ========== ========= ===================== ====== ========== ======

  Every fine code lies 12 or more codes from either rail, and every coarse
  code has a spare code on each side (the pull-down at ss_hot uses code 30
  of 31). Every level lies at least 1 ohm inside 45 to 55 ohm but the
  pull-up at ss, 1.71 V, -40 C with low passives, whose V/I spreads 7.85 ohm
  and which zqrep nulls at VDD/3, so it sits 0.74 ohm inside at VDD/2 (listed
  as dr1_margin). The pull-up's bend there was not worked on. On transistors
  zqrep flips between the chosen fine code and its neighbour at tt, ss_cold,
  ff_cold and ss, 1.71 V, -40 C, and one or two codes higher at ss_hot
  (0.04 mV short of the flip at the next code) and at ff, 1.71 V, 125 C
  (1.4 to 2.9 mV), where one code moves the impedance by 0.06 to 0.14 ohm.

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

Logic
-----

A locked PRBS checker passed a dead line
  The first checker loaded its state from the received word while locking and
  then predicted every bit from that state. When the threshold sat above the
  eye the slicers returned only zeros, the checker locked on the all-zero
  state, which the LFSR never leaves, and the measurement passed. The vsel
  sweep then passed at almost every code and put vref near the middle of the
  range (vsel 16) whatever the eye. The checker now flags every word while its
  state is all zeros, which a PRBS never holds, and the logic bench sends zeros
  after training and requires an error on every DQ.

Training took most of the CPU time in the model
  With sixteen DQs the model took 64 CPU seconds for 10 µs of traffic, about
  15 s of it start-up (tests/cases/model_top.sv on a loaded machine, first
  version of the model), so the training top is sized by its simulated time. The
  first sequence swept dly over all 64 codes at four taps and walked dly back
  to code 0 before each tap. It now sweeps every other code for three taps
  (0, 4 and 8), sweeps down and up in turn so that dly never walks back, and
  takes every code only in the last sweep. A measurement seeds the checkers
  from one word, which holds more than the seven bits of PRBS7, and checks
  eight words, one PRBS7 period. Training now simulates 43 µs and takes 97 to
  104 CPU seconds with the typed-in typical parameters.

Reserved words of SystemVerilog as names
  ``checker``, ``before`` and ``inside`` are keywords, so an instance and two
  bench variables with those names failed to parse in Yosys and Icarus. They
  were renamed.

A case statement on a string in the bench
  Icarus 13 compared the string in a ``case`` statement as a zero-width vector
  and took the first branch for every case name (``VVP ERROR: %cmp/u operand
  width mismatch``). The bench chooses its case with ``if`` on string equality.

A conditional operator on strings in the model
  Icarus 13 ended the model with a segmentation fault, and no message, when
  the reason for a closed eye was chosen between two string function calls
  with ``?:``. The model sets the string with ``if`` and ``else``.

An 80 mV eye from eye_scale lies below every vref tap
  The small-eye case scales the data pulse with ``+eye_scale`` until the eye
  of DQ 0 is 80 mV (eye_scale 0.172 with the typed-in typical parameters,
  driver and termination forced to 45 and 55 ohm). The model multiplies the
  whole pulse, so the eye shrinks towards ground and spans about 40 to 120 mV,
  while the lowest vref tap is VDD·12/128 (169 mV at 1.8 V). No vsel passes,
  and training ends with its time-out status and the safe codes, as it should.
  The case needs the eye scaled about its centre in the model. Until then it
  fails, and the logic bench counts four failed checks for it.

A second polynomial could start from a dead state
  The generator kept its state when the polynomial changed, and training
  switches it to PRBS7. When the low seven bits of a running PRBS15 or PRBS31
  were all zeros, PRBS7 would have stayed at zero. The generator now seeds
  itself again on every change of polynomial.

Calibration stopped at the top coarse code
  The coarse search raised the code until the replica at mid fine code was
  the stronger, and gave up at code 7. At ss_hot the pull-down reaches 50 ohm
  only at coarse code 7 with fine code 45 (block runs at ss_hot, schematic), so
  the model calibration timed out and left the safe codes. The top coarse code
  now goes on to the fine search, and the loop gives up only when that search
  ends at a rail. Calibration on the model then gave 7/24 and 7/44 at ss_hot,
  3/18 and 3/25 at tt, 5/17 and 3/29 at ss_cold and 1/41 and 1/37 at ff_cold
  (tb/train.sv with +steps=cal on each corner's parameter file).

Every strobe pulse lost in the model at ss_cold
  The model compared the ckr to ckf gap at the slicer clocks with
  ``strobe_min_pulse_s``, which is a pulse width at the strobe pad. At ss_cold
  ckf leads its ideal place by 18 ps and the shortest pulse is 500 ps, so the
  steady 482 ps gap was taken as a swallowed pulse on every cycle and no DQ
  received anything. The model now removes the fixed ckf skew from both gaps
  before the comparison, so only a dly step can narrow a pulse.

Receive FIFO left colliding after swallowed strobe pulses
  At ss_cold the strobe path passes nothing shorter than one UI, so every dly
  step that narrows a pulse swallows it and the rck writer of the 4:16 FIFO
  falls two bits behind its reader. After a long walk the reader sat on the
  entry being written, and a DQ failed at every vsel at a dly that had passed
  when reached from below. Training now restarts the receive FIFOs after every
  step and before word alignment, waits until every DQ is valid again, and a
  restart starts reading at a fill of exactly two words.

No dly window against the DRAM read eye at the reset vsel
  The tap and dly sweeps run at the reset vsel (VDD x 32/128, 472 mV at
  1.89 V), which lies above the DRAM read eye (about 196 to 458 mV), so no DQ
  found a window and training ended with status 2 although the vsel and final
  dly sweeps succeeded. The final dly sweep at the trained vsel now decides the
  window of every DQ whose vsel sweep found an eye, and a DQ with no vsel
  window still fails.

Logic flow I/O windows
  The flow bench measures ser8's d window and the demux's rq window on the
  schematic cells at the two Liberty corners, ss 1.60 V 100 C and ff 1.95 V
  -40 C, with ``benches/iowindow.py``, and writes the worse of the two into
  the SDC. d needs 9.5 ps of setup (fast) and 72.8 ps of hold (slow) at
  ser8's pins, rq changes 158.4 to 355.8 ps after the rising edge of rck,
  and rck is high for at least 978.4 ps of its 2 ns period (design run of the
  flow bench). ``benches/ser8.py --window`` gave -12.1 and 72.8 ps at the
  slow corner, and ``benches/demux.py`` the same rq timing at both.

Logic flow timing at the slow Liberty corner
  Two attempts ran the stock flow on sky130hd (21,551 cells, 202,796 um2
  after synthesis). The first, at 35% utilisation with buf_2 on every port
  and windows taken at tt, left -3.17 ns of setup slack after global
  routing. The second, at 45%, with clock drivers, a fanout limit of 20 and
  a bound on the serialiser's reset release, left -2.21 ns at the slow corner
  and -0.08 ns at the fast one, with hold at +0.022 ns, after global routing
  with wires estimated from the global routes (26,800 cells, 261,239 um2).
  Its detailed routing had reached 80% of the first pass with 8,828
  violations when the bench's hour ran out, so the routed figures do not
  exist yet. Three parts of the RTL set the miss at ss 1.60 V 100 C. tx_ser
  takes the word from clk on ck250's falling edge 2 ns later, while the core
  clock tree is 2.7 to 3.2 ns against ck250's 1.2 ns. The rx_deser FIFO
  write needs about 3.1 ns of its 2 ns rck period. lane_train's offset
  arithmetic into reg_rdata needs about 10 ns of 8. Each needs a register
  stage in the RTL. Until then the flow stops after global routing and
  prints those figures under names of their own, and the routed rows are
  not measured.

Register stages for the slow Liberty corner
  At ss 1.60 V 100 C a register of sky130hd takes 0.8 to 1.1 ns from clock
  to output and 0.4 ns of setup, a mux4 1.26 ns, and the core clock tree
  reaches 2.7 to 3.2 ns against ck250's 1.2 ns. Timed after the clock tree
  of design runs of the flow, with the derate, the RTL of 2338abc missed in
  four places, each mended in the RTL:

  * tx_ser took the word on ck250's falling edge 2 ns after the core clock
    edge, while the word settled 4 to 5 ns after it. The word is now taken
    on the rising ck250 that coincides with the next core clock edge, a
    two-period multicycle path in the SDC, and load is decided a whole ck250
    period before the 256 registers it selects. d now leaves on the rising
    ck250: launched on the falling edge, ck250's tree, the register and the
    port buffer put it 0.67 ns late for ser8's next rising edge.
  * rx_deser's FIFO write on the 2 ns rck went through the slip offset's
    4:1 mux and the slot decode (-0.87 ns). The rck side now holds only a
    2:1 select in front of each register: a one-hot ring of sixteen slots
    and four copies of the nibble register, each feeding one word's four
    slots. Synthesis merged the copies while they had the same input, so
    two take rq inverted and two have no reset. The slip offset and the
    word's alignment moved to the core clock, where the word now leaves
    from a register, three core cycles later than before.
  * lane_train's trim sums, run sums, window comparisons, centre codes,
    sweep step and time-out compare are registered a cycle ahead of the
    states that take them, the trims leave from registers, and word
    alignment takes two registered matches in a row.
  * The selected PRBS checker takes its word and lock through a register.

  The logic bench's after_move case then failed on every DQ: with the loop
  4 ns longer, a relock one cycle long seeded the checkers on alignment
  words still on their way after the pattern changed. A relock now holds
  the checkers for 16 core cycles, and every case passes (logic bench,
  design run). The ports are buffered with buf_2, because the stock flow's
  choice, a delay cell, took much of rq's window.

Logic flow in the configuration
  In the clean-clone CI run of 9aa1367 the flow was a bench of the
  configuration. It measured the windows and then stopped, because it asked
  the stock flow's make for the global-route log, which no rule makes. It
  now asks for the global-route database. The scheduler started the flow
  after the lanes and the model benches (about 27 minutes in), and the
  repairs of the failing paths made it about an hour long, so it was taken
  out of the configuration and run by ``make flow``.

  With the register stages above, design runs of the stock flow on the SDC
  that ``make flow`` wrote (windows 9.5 and 72.8 ps, rq 158.4 to 355.9 ps,
  rck high 978.4 ps) closed timing. At 35% utilisation and a placement
  density of 0.50, read back with the final extraction by
  ``flow/report.tcl``: setup +0.107 ns at ss 1.60 V 100 C and +0.501 ns at
  ff 1.95 V -40 C, hold +0.042 and +0.0007 ns, 0 routing and 0 antenna
  violations, 26,351 cells and 293,221 um2. The fast hold figure is a
  removal check from an rck domain's reset synchroniser to its own
  registers, which the stock hold repair leaves alone. At 45% and 0.62 the
  router also reached zero violations. Detailed routing is what keeps the
  flow out of CI: its first pass leaves about 13,000 violations, most of
  them met1 shorts, and the eight passes to zero took 53 minutes of wall
  time and 3.3 CPU hours on 4 threads (beside another flow run), against
  about 20 CPU minutes in the plan for the whole flow. With the windows
  the run was about 80 minutes, which CI could not hold beside the lanes,
  so the flow stayed outside the configuration until its routing
  converged faster (next note).

Detailed routing of the logic
  Cause: global routing left met1 as full as the upper layers. The kit's
  flow reserves 20% of every layer's capacity, but met1 also carries the
  rails and the access to every cell pin, so the detailed router found
  met1 packed: the first of its passes left 13,674 violations (design
  run at 35% and 0.50), most of them met1 shorts, and the unpadded cells
  made the pin-access step take about 6.5 minutes, twice in the route
  step. Fix: ``flow/fastroute.tcl`` reserves 50% of met1 and 40% of met2
  for global routing and keeps the kit's 20% above, and placement pads
  each cell by two sites in global and one in detailed placement. Design
  runs of the stock flow on the SDC that ``make flow`` wrote, two side by
  side on 4 threads each: without padding and with 70% of met1 reserved,
  pin access took 387 s and eight passes went 7,527, 1,550, 1,228, 83, 9,
  8, 8 and 0 in 16.8 minutes; with the padding and 50%, pin access took
  95 s and five passes went 7,668, 1,541, 1,192, 52 and 0 in 14.6
  minutes, timed by ``flow/report.tcl`` at +0.108 ns setup and +0.019 ns
  hold, so the second was kept. ``make flow`` alone on 4 threads then
  took 2,737 s of wall time and 7,710 CPU s with the windows (design run
  on this commit): detailed routing 11.7 minutes to zero violations, its
  repair after the antenna fixes 3.6 minutes (626, 138, 104 and 0), the
  whole route step 24.6 minutes. The flow is now a bench of signoff/dq.toml,
  placed first so that it runs beside the lanes.

Pins beside the last power strap
  With the 5-bit pull-down code and the replica's own codes the logic grew
  by 22 ports, and at 35% utilisation the core came out 854.6 um wide, so
  the last met4 strap fell at the right core edge. The met3 pads of its via
  stacks on every rail then sat beside the met3 pins placed there, and the
  detailed router stayed at 54 met3 spacing violations (vsel pins against
  VSS) from its 21st pass to its 24th (clean-clone CI run of 49d520d,
  stopped). At 34% the core is about 867 um wide and the last strap lies
  about 12 um inside the edge. The clean-clone CI run of f0a5858 then routed
  to zero violations, but the one antenna repair after detailed routing
  left two nets over the side-area limit of 400 (1,032 and 418), so
  flow_violations read 2. The repair may now run twice, and the CI run of
  892694e, on the same logic, passed with the flow's violations row met.

Removal check of the receive reset release
  In the clean-clone CI run of 6b95e27 the flow bench routed the logic with
  0 violations and +0.1061 ns of setup slack at ss 1.60 V 100 C, but hold
  came to -0.0516 ns there and -0.0161 ns at ff 1.95 V -40 C, against
  +0.0319 and +0.0194 ns in the design run of ``make flow`` on the same
  commit, and the clean-clone CI run of 5102280 repeated the CI figures.
  The flow gives the same result for the same SDC; the bench's windows in
  CI put rq's latest change at 0.3558 ns where ``make flow`` measured
  0.3559 ns, and from that placement on the two runs differ (7,544 against
  7,668 violations after the first detailed pass). Cause: the worst check is a removal
  check inside one rck domain. rx_deser's release synchroniser, a dfrtn_1,
  releases the reset of its slot ring and write pointer (dfrtn_1 too) on
  the same falling edge of rck; at the slow corner their removal time,
  0.996 ns with a 0.433 ns reset slew, equals the synchroniser's
  clock-to-Q of 0.994 ns, so the slack is the 50 ps uncertainty plus
  whatever the placement gives, and the stock hold repair does not touch
  removal checks. Fix: the core reset clears the rck registers of rx_deser
  directly, and the synchroniser's output no longer resets anything. It
  holds the ring's first two slots through their inputs instead (slot 0 set,
  slot 1 clear), which holds the whole ring at slot 0 and the write pointer
  at zero, so while it is low every register of the ring and pointer sees
  its reset value at its input and the asynchronous release cannot upset
  it. The ring then starts on an ordinary register path, one gate deep, on
  the same edge as before. The core reset reaches the rck registers under
  the SDC's bound of one rck period from the core clock, and the ring
  leaves its hold at least two rck periods after the synchroniser's own
  release, so the release is complete by then. ``make flow`` alone on 4
  threads (design run): setup +0.1141 ns at ss 1.60 V 100 C and +0.5198 ns
  at ff 1.95 V -40 C, hold +0.5123 and +0.0995 ns, 0 routing and 0 antenna
  violations, 26,847 cells, 295,508 um2, 1,513 s of wall time and 4,265
  CPU s with the windows. The worst hold check is now an ordinary path in
  lane_train at the fast corner, at the 0.1 ns that the hold repair aims
  for; the worst setup path is the ring's own slot 7 to write pointer path;
  the release from the core reset to the rck registers has +0.187 ns of
  its 2 ns at the slow corner. The reset test and every logic-bench case
  pass, and ``tests/test_logic.py`` releases the receive side at twenty
  phases of rck and checks that the ring starts on the third falling edge
  and stays one-hot. The next asynchronous checks are the same-edge
  releases of the core and transmit synchronisers, whose registers are
  posedge ones behind their reset trees: +0.22 and +0.23 ns at the fast
  corner in that run.

  A version that gave the rck registers a reset register of their own, a
  core cycle after the core release, was routed beside it (design run,
  4 threads): setup +0.1301 ns, hold +0.0836 ns, 0 violations, 26,675
  cells. It gave that release no more slack (+0.154 ns at the slow corner),
  and its worst hold check was the transmit synchroniser's removal check at
  +0.084 ns, so it was not kept.

Setup margin of the write pointer
  In the clean-clone CI run of 77e9393 the flow bench met every row:
  setup +0.0202 ns at ss 1.60 V 100 C, hold +0.0992 ns at ff 1.95 V
  -40 C, 0 violations, 26,872 cells. Its windows put rq's latest change at
  0.3558 ns where ``make flow`` measured 0.3559 ns, as in the earlier CI
  runs, and from that placement on the two runs differ. The worst setup
  path in both is the receive ring's own path from slot 11 (or slot 7) to
  the Gray write pointer, a negative-edge register with reset, one gate and
  another such register inside the 2 ns rck period: +0.0202 ns in CI and
  +0.1141 ns in the design run. The row is met, but that path's margin
  follows the placement by about 0.1 ns, so it is the first to watch when
  the logic or the flow changes. With the diodes of the next note, the
  clean-clone CI run of e70c148 gave +0.0083 ns there and ``make flow`` on
  56e75d3 +0.1006 ns, again with rq's latest change at 0.3558 and 0.3559 ns.

Antenna rounds of the route step
  In ``make flow`` on 77e9393 (alone, 4 threads) the route step took 13.9
  minutes and 3,062 CPU s and ran pin access and detailed routing five
  times: detailed routing left 37 antenna violations, and the stock repair
  after it went 37, 4, 1 and 1, with 68, 19, 1 and 2 diodes, each round
  repeating pin access and part of the routing. Cause: the stock repair
  after global routing tries jumpers first. It lifts part of a long wire to
  a higher layer in the global route (150 jumpers there), but the guide of
  the lower layer still spans the whole length, and the detailed router
  kept the wire on it. reg_we, from its port to its input buffer, had a met3
  side-area ratio of 76.5 on its global route with a jumper and 3,317 after
  detailed routing, against 400; 31 of the 39 layers over the limit on
  those 37 nets were met3. Fix: the stock repair after global routing is skipped
  (SKIP_ANTENNA_REPAIR), ``flow/antennas.tcl``, the stock hook after global
  routing, places diodes alone wherever a global route comes within 10% of
  the limit, and the repair after detailed routing runs once at most
  (MAX_REPAIR_ANTENNAS_ITER_DRT = 1).

  Attempts, design runs of global and detailed routing from the placement
  of 77e9393, two or three side by side on 4 threads each:

  ======================================  ======  =========  ===========
  Repair on the global routes             Diodes  After the  After one
                                                  first      repair
                                                  routing    round
  ======================================  ======  =========  ===========
  stock (jumpers, then diodes)            296     37         4 (make flow)
  stock, then jumpers and diodes at 20%   604     41         2
  stock, then jumpers and diodes at 40%   1,268   20         3
  stock, then diodes alone at 30%         1,077   30         not run
  diodes alone at 10%, no stock repair    717     7          0 (make flow)
  diodes alone at 30%, no stock repair    1,334   7          not run
  diodes alone at 50%, no stock repair    2,714   9          not run
  ======================================  ======  =========  ===========

  A wider margin did not bring the count under 7. Those nets (net5442 at
  a met3 side-area ratio of 977, net1000 at 625, against 400) came out of
  detailed routing far above what their global routes gave, for a cause
  not looked into, and had no diode yet, so the one repair round mends
  them. The repair adds no diode to a net that has one already (GRT-0243):
  in the attempts at 20% and 40%, _13752_ stayed over the limit after the
  repair round with its diode (met3 side-area ratio 3,892 against 3,648).
  ``make flow`` on 56e75d3 placed 717
  diodes on the global routes and 7 after the first detailed routing, and
  ended with 0 routing and 0 antenna violations, setup +0.1006 and
  +0.5108 ns, hold +0.5123 and +0.1066 ns and 27,185 cells (338 more
  than 77e9393, most of them diodes). Its route step took 478 s of wall
  time and 2,239 CPU s on 8 threads, pin access and detailed routing twice.

Flow threads
  The flow bench now takes every core of the machine; NUM_CORES, where it
  is set, sets the threads instead, and ``make flow`` passes it on.
  ``make flow`` on 56e75d3 at 8 and at 4 threads, the two side by side (12
  threads on 8 cores), gave the same figures: setup +0.1006 ns at ss
  1.60 V 100 C and +0.5108 ns at ff 1.95 V -40 C, hold +0.5123 and
  +0.1066 ns, 0 violations, 27,185 cells and 296,354.2 um2. The placed
  and clock-tree databases of the two have the same SHA-1, and the stock
  flow's log tables give the same for the routed ones; the global-route
  databases differ, while their logs differ only in paths, thread counts
  and times. The extra threads cost CPU time where they do not shorten a
  step: global placement took 642 CPU s and 151 s on 8 threads against 184
  CPU s and 103 s on 4, while the route step took 478 s of wall time
  against 728. The stock steps took 3,886 CPU s on 8 threads and 3,184 on 4, and the
  bench, with its window runs, 4,196 and 3,482 CPU s (1,295 and 1,496 s of
  wall time, beside each other, so neither is the time of a run alone).

Receive reset taken from the port
  A first version of that fix cleared the rck registers from the rst_n port
  itself, two core cycles ahead of the core release. The reset test then
  left 256 bits of rx_word unknown 64 cycles after the release (design
  run). Cause: in the test rck is idle and rst_n is low from time zero, so
  registers whose only reset is the port's level saw no edge of their clock
  or of their reset and were never cleared in simulation, and their unknown
  write pointer reached the core side through its synchroniser. Fix: the
  core reset, which leaves the core release's register, clears them, as in
  the note above.

Lane codes after the register stages
  The receive path's three extra core cycles, the serialiser's later launch
  and the longer relock move which bits meet the model's noise, so
  training settles on other windows: on the committed parameter files the
  logic bench's codes case moved DQ 0's dly from 42 to 19 at ss_hot and
  from 12 to 37 at ss_cold (design runs). In the
  clean-clone CI run of 7bea0e9 the lanes ran on tap 4 and dly 37 at tt,
  tap 8 and dly 19 at ss_hot, tap 4 and dly 12 at ss_cold and tap 8 and dly
  15 at ff_cold. The ss_cold eye width rose from 0.488 to 0.617 UI and
  ss_hot's from 0.683 to 0.719 UI (extracted stage), and the sampling
  difference at ss_cold fell from 0.061 to 0.051 UI. The stage's jitter is
  unchanged (tx_dj 11.76 and 12.91% UI), so the gain comes from the trained
  codes and not from the stage, and a later change of the logic's timing
  can move these figures again.

Demux at 1.60 V
  At ss 1.60 V 100 C, below the specification's 1.71 V but the flow's slow
  Liberty corner, the demux bench mis-samples 9 of 92 bits, all on rq0 and
  rq2, which both come from q0 (schematic). Its rq timing is still measured
  there and used by the flow. The cause has not been looked into.

Model
-----

$isunknown on a concatenation in Icarus
  The model marked every DQ's codes as unknown and never decided a bit. In
  Icarus 13, ``$isunknown`` on a concatenation that holds a variable
  part-select (``tap[i*4 +: 4]``) returns 1 for fully known bits, while the
  same call on a plain vector is right. The model now tests known bits with the
  XOR reduction (``(^value) !== 1'bx``).

Decisions too slow for a whole training
  Summing every cursor of the pulse, both neighbours and a ``$dist_normal``
  draw for each slicer decision took 7.5 CPU seconds per microsecond of traffic
  on 16 DQs, because Icarus spends about a microsecond on each statement. A
  training of 40 us would have taken five minutes in the model alone. The
  model now keeps, for 128 phases a UI, tables of the sum of eight cursors for
  every byte of bit history, filled for a phase when it is first used. A
  decision comes from the nearest eight cursors when the range of the far
  cursors cannot change it, and from the main cursor's bit alone when no
  pattern and 8 sigma of noise can cross the threshold at that phase. Noise
  comes from a table of 65521 unit draws made once from the seed, functions are
  static rather than automatic, each DQ wakes once per rck period, and each
  word is shifted into the bit histories in one step rather than bit by bit.
  With the synthetic typical parameters (tests/cases/model_synthetic.params)
  the model alone took 32 CPU seconds for 43 us of traffic on 16 DQs and one
  report_eye, and a whole training with the logic (tb/train.sv) took 72 CPU
  seconds in loopback and 66 with the DRAM far end, all measured on a machine
  loaded with about 11 runs on 8 cores.

Latency compared over different windows
  The first test of a dly jump compared the bit latency after one jump with
  the latency after a walk of one code every four strobe cycles, and found 87
  bits between them instead of two. The walk ends 108 ns later, so its
  listening window started later in the pattern. The test top now starts both
  windows at the same time after the move.

An 80 mV eye below every vref tap
  ``+eye_scale`` first multiplied the whole data pulse, so the 80 mV eye of
  the small-eye case shrank towards ground, below the lowest vref tap, and
  Vref training could not run. It now shrinks the eye about the pattern's
  mean level (half the all-ones level), which stands for a channel that
  closes the eye and leaves the decision level where it was.

Block runs for the model
------------------------

zqdac operating points from scratch at every code
  The first impedance deck stepped the zqdac through its 64 codes with one
  operating point each. ngspice starts every ``op`` from zero, so the 64 points
  took 36 CPU s with txout in the same deck and 13 CPU s alone. Putting 64 DAC
  instances in one deck was worse, because netlist expansion ran for minutes.
  The block run now reads every string tap from one operating point, since the
  tap muxes carry no DC current, and proves the mapping by running six codes
  (0, 1, 22, 41, 62 and 63) through the muxes. The deck takes about 4 CPU s.

Pull-down sweep of the whole txout needed gmin stepping
  A DC sweep of vctln on the whole output stage fell back to dynamic gmin
  stepping at many points and took 139 CPU s for the 16 coarse and leg sweeps.
  The sweep now runs on one txout_unit with its switch gates at the rails and
  each finger gate tied to its control line or its off level, as the
  predrivers and the static finger switches leave them at DC. The 48 units of
  the cell are that unit in parallel, and the 16 sweeps take under 2 CPU s.

Pulse decks with the whole receiving slice
  The first pulse deck ran the main pulse and both neighbour pulses in one
  41 ns transient with rxslice as the far end and took 424 CPU s. rxref,
  dqsdly and the demux hang only off the slicers' gates and clocks, and every
  device is evaluated at every Newton step whether it moves or not. The far end
  now keeps the pad, the ODT txout, both slicers and the core wire, the bench
  clock stops once the pulse has left the mux, and the main, neighbour and
  DRAM responses are separate decks that run two at a time. The peak of the
  far-end pulse moved from 536 to 529 mV (tt).

A lossy channel moves the data's crossing
  The far-end crossing of a toggling data pattern came 130 ps before the 50%
  point of the step built from the one-UI pulse (895 against 1026 ps after the
  mux edge, tt), because the channel's slow tail keeps a 1010 pattern off its
  full swing. The model places the strobe from the step's 50% point, so the
  launch offset is now taken against that point, computed from the same pulse
  response, and the data stage of the transmit-pair run is held low.

The first strobe pulse after a park is dropped by a long line
  After the strobe leaves its parked level, the channel narrows the first pulse
  at the far-end pads to about 300 ps, and dqsdly at code 32 and above passed
  no ckr edge for it (tt). The delay is therefore taken between the last pad
  crossing and the last ckr edge, one missing ckr edge is allowed, and the run
  must go on at least 1.5 ns past the last ckr edge so that a pulse still in
  the line cannot be paired with the wrong pad edge.

Comparator run without zqrep in the netlist
  zqruns' comparator deck stopped on ``unknown subckt zqrep`` because the
  library list in signoff/dq.toml did not hold zqrep, so $SIGNOFF_NETLIST had
  no such subcircuit. The chain now checks every cell it needs, zqrep among
  them, before the first run, and the parameter generator builds its netlist
  with that list.

Single strobe pulses through the channel
  The shortest pulse that the strobe path passes was first measured with
  single pulses sent from the parked level through the channel. The lossy
  line kept every pulse of up to 400 ps from crossing zero at the far-end pads,
  so no pulse reached ckr and the figure could not be taken. The pulses are
  now set at the far-end pads by the bench source (0.5 V swing, 50 ps edges)
  and the widths are read there. At code 63 only the 400 ps pulse passed at
  tt and none up to 400 ps passed at ss_cold, so the widths now run from 100
  to 500 ps in 50 ps steps, the strobe's own half period being the last. With
  that range the path passed 400 ps at tt, 450 ps at ss_hot and only the
  500 ps pulse at ss_cold (code 63, 0.5 V swing at the pads).

Strobe delay table from a strobe that the lane never sees
  The lane sampled 0.116 UI from the model's instant at ss_cold (0.018 to
  0.022 UI elsewhere). The delay sweep drove the strobe from an ideal 0.9 V
  source behind 50 ohm through the near-end pads and the channel. The strobe
  lines are not terminated at the far end, so in the lane the transmitter
  pair swings each far-end pad from 0.29 to 1.26 V (4.6 mV/ps at the
  crossing), where the sweep gave 0.18 to 0.72 V (2.5 mV/ps), and dqsamp is
  slower at that level. Pad to ckr at dly 14 was 3852 ps in the sweep and
  3941 ps behind the real transmitters, and the lane's kept waves put ckr
  within 2 ps of the second figure. The ckf skew was -17.7 ps in the sweep and
  about -60 ps with the real drive. The transmit-pair run and the main pulse
  run also left ser8 off ck and ckb, which made ck cross 20 to 25 ps early
  against the strobe's cq and the launch offset too large by that much. The
  sweep now replays one settled period of the transmit pair's far-end strobe
  (15 Fourier terms, checked against the period before it within 10 mV) as
  smooth sources at the far-end pads, and both timing runs carry the ser8
  load. With that change the chain lane gave sampling errors of 0.023
  (tt), 0.009 (ss_hot), 0.018 (ss_cold) and 0.039 UI (ff_cold), schematic,
  before the impedance null moved. The block runs take 50 to 80 CPU s more
  a corner. At ss_cold training then chose tap 0 rather than tap 8, and the
  lane's eye fell from 347.7 mV and 0.829 UI to 297.9 mV and 0.589 UI, where
  the model gives 0.752 UI for the same eye. The single-pulse deck above
  still sets 0 to 0.5 V pulses at the pads, against the 0.42 to 1.25 V that
  the lane gives, and is not changed yet.

Eight chains at once ran out of memory
  With the ser8 load on the timing runs, four chain lanes and four parameter
  runs started together put sixteen block decks on the machine at once, the
  transmit-pair and pulse decks at up to 1.8 GB each, and the kernel killed
  three of them (ngspice exited with -9). A configuration run starts the
  model and lane benches of the four corners together in the same way, so
  both benches now run their block decks one at a time (``--jobs 1``).

Bit weights of dqsdly do not add exactly
  The pad-to-ckr delay is simulated at code 0, at each single-bit code and at
  code 63, and the other codes are filled by adding the bit weights. The sum
  came out 8.4 ps (tt) and 14.4 ps (ss_cold) longer than code 63 itself,
  because the bits share their side-net drivers. The remainder is spread over
  the set bits so that code 63 is exact. A remainder above 25 ps runs the
  line at every code instead, and each passing code then keeps its own
  simulated delay.

Strobe lost at the top dly codes
  On the extraction of the first drawn stage (commit fc8d1ae), the strobe
  pair's drawn transmitters passed pulses at ss_cold that dqsdly could not
  carry at its longest codes. The delay sweep found no ckr edge for four
  strobe edges at code 63, and the chain stopped there, so no model or lane
  ran at that corner. A longer delay loads every stage more and narrows the
  pulse further, so a code passes when a longer one passed and loses the
  strobe when a shorter one lost it. The chain now reads each swept code as
  passing or lost and runs up to three probe rounds of six codes between the
  last pass and the first loss. A bit whose own code is lost takes twice the
  weight of the bit below, because the line's loads are binary-weighted. The
  parameter file carries one dly_pass flag for each code. In the model a lost
  code gives the slicers no data, so training finds its window among the
  passing codes, and a trained code that is lost closes the model's eye. The
  lane runs on a lost strobe all the same and prints its errors. On the old
  drawing at ss_cold the sweep and two probe rounds (codes 37 to 58, then 42
  to 44, about 56 CPU s) put the loss at codes 44 to 63.
  tests/cases/dly_edges_lost.txt keeps the edges of those runs, written by
  benches/dly_edges.py. The kept drawing passes the strobe at every code and
  corner (``make params`` on the extraction of c7a02e1).

A far-end strobe still settling under a slow pull-up
  With the last pull-up predriver NMOS at a tenth of its width (the
  predriver_width_typo fault), the period that the delay sweep replays moved
  10.2 mV from the one before on scf at ss_cold, against 10 mV, and the chain
  stopped, which voided the fault. A 23-cycle transmit-pair run on the faulty
  copy showed 3.8 mV one period later and under 1 mV from the seventh period
  on. When the period moves too much, the transmit pair now runs once more
  with four further cycles, and the first period that repeats within 10 mV is
  replayed and times the launch offset. A strobe that does not settle within
  those periods still stops the chain. The clean stage settles within its
  7-cycle run (3.6 mV at ss_cold), so its runs are unchanged and the model
  gives 294.45 mV and 0.711 UI as before. With the fault the model bench gave
  96.22 mV and 0 UI at ss_cold (settled one period on, longer run 114 to 152
  CPU s) and 69.98 mV and 0 UI at ss_hot (8.1 mV, no longer run), so the width
  row fails at both corners (design runs of the model bench on a patched
  copy, schematic blocks with txout extracted).

Pad resistor fault that stopped the chain
  With the pad's series resistor turned (ten squares of poly in place of a
  tenth), the strobe never reached the far-end pads and the chain stopped at
  ss_hot and ss_cold, so a fault aimed at the model's eye height was void. No
  short bench saw the resistor: zcal measures at txout's own pad port, and
  the de-emphasis bench loaded that port with a MIM capacitor standing for
  the pad. The de-emphasis bench now loads the stage with the pad cell and
  puts the far-end 50 ohm at the bond pad. It prints the tap-0 steady one
  there in percent of VDD, which the launch_level row holds to 44.9 to 50.8,
  and the pad's series resistance. On the extracted stage with schematic
  txctl, zqdac and pad (``signoff sim``, deemph bench), the launch level is
  48.26, 47.10, 47.88 and 49.20% of VDD at tt, ss_hot, ss_cold and ff_cold,
  with 4.85, 6.15, 5.30 and 3.99 ohm in the pad. The turned resistor reads
  517, 675, 582 and 415 ohm and gives 8.15, 6.46, 7.37 and 9.81%. The
  de-emphasis figures, now taken at the bond pad, moved by 0.04 dB or less.
  Every operating point of this bench needs gmin stepping at ff_cold, so
  that corner takes about 7 CPU minutes, as it did with the capacitor load.

Memory of the block decks
  Each deck prints its peak memory. At ss_cold the transmit-pair deck peaks
  at 1647 MB, the main pulse deck at 1362 MB, crosstalk at 960 MB, the DRAM
  read at 737 MB, the single strobe pulses at 585 MB and each delay sweep at
  547 MB. The transient runs hold 700 to 2000 time points, so the memory is
  held by the circuit, about 0.6 MB for each kit device, and not by vectors.
  Saving only the measured vectors took the pulse and sweep decks to 550 and
  546 MB with every wave file unchanged. Two decks at once put the
  transmit-pair and main pulse decks together at 3.0 GB a chain and cut the
  block runs from 540 s to 234 s of wall time, but eight chains do not fit in
  24 GB that way, so the model and lane benches keep ``--jobs 1``.

Impedance calibration
---------------------

Kickback on unequal comparator inputs
  The first zqrep comparator was a StrongARM with its pair on the compared
  node and the VDD/2 divider. At the clock edge the pair's kick pulled the
  compared node 135 mV down behind the selector gate and the divider node
  20 mV, and the offset search at tt found the flip 0.28 V above VDD/2. Equal
  0.8 pF capacitors on both inputs brought it to 0.5 mV at tt and 3.4 mV at
  ss_cold, but decisions near the threshold then depended on the codes and on
  the transient's time step, because the two inputs recover from the kick
  through very different source impedances. A resistor-loaded preamp now
  sits ahead of the StrongARM and keeps its kick off the inputs.

Latch state loading the StrongARM
  With the preamp in place the offset was still 2.8 mV at ss_cold (3 uV at
  tt). The NAND latch sat directly on the StrongARM's outputs, and its state,
  always the same at the operating point, loaded the two sides unequally.
  Equal inverters now buffer both outputs into a NOR latch, and the offset
  search gives 3 uV at tt and 9 uV at ss_cold (zqruns.comparator_offset, no
  mismatch, schematic).

Crossed corners with nominal capacitors
  benches/simenv.py accepts a crossed corner such as ``ss:1.71:-40:high:nom``,
  but the kit has no ``rescap`` file that pairs low or high resistors with
  typical capacitors, so ngspice stops on the missing include. The impedance
  sweep over crossed corners takes the capacitor corner equal to the resistor
  corner, which does not change an operating point.

A null at VDD/2 leaves the other pad levels outside the window
  With the codes at which zqrep flips, found by hand on transistors, the
  unit is 50 ohm at VDD/2 (49.9 ohm at tt, ss_cold and ff_cold), and the
  V/I at the other levels follows the unit's curvature. The pull-up reads
  53.4, 53.8 and 56.0 ohm at VDD/4 and the pull-down 46.1, 46.8 and 43.7 ohm
  at VDD/10 at tt, ss_cold and ff_cold (benches/zcal.py with
  ``--development-codes`` on a table of those codes, schematic). The
  codes that the zsweep bench picks for the worst of three levels give 52.6
  and 45.4 ohm at ff_cold, so the loss comes from where the loop nulls, not
  from the range of the codes. The null was moved, as the next note gives.

Impedance null moved off VDD/2
  Three nulls were tried, each with the zcal bench at the four locked corners
  on the codes that the logic found on the model (schematic, pull-up and
  pull-down as worst-to-best over their three pad levels).

  1. Divider taps above VDD/2, 0.5155 of vddq for the pull-up (47 ohm) and
     0.535 for the pull-down (53.5 ohm), with the four-unit replicas. With
     the model's comparator on the driver's VDD/2 tables, ff_cold gave
     52.80 to 47.06 and 45.32 to 54.26 ohm, both met, but zqrep on
     transistors sat 14 mV (tt) and 31 mV (ff_cold) from the model's flip,
     because the legs run off VDD/2 there. With tables made at the taps,
     the flip agreed, ff_cold gave a pull-down of 44.72 ohm at VDD/10, and
     ss_hot ran out of pull-up range and timed out to the safe codes
     (59.7 ohm).
  2. Both halves nulled at VDD/3, with two pull-up units against rzq and
     four pull-down units under two pull-up units, so the pull-up keeps its
     calibrated operating point in the second step and the V/I's bend is
     split across the pad levels. The model takes both legs from tables
     made at VDD/3. Every flip agreed on transistors and every row was met
     except the pull-down at ff_cold, 45.97 to 56.40 ohm at code 1/19. The
     lower the fine code at ff_cold, the more the NMOS control device
     bends, so only codes 1/23 to 1/26 keep both ends inside 45 to 55 ohm.
  3. As attempt 2, with the pull-down's null 1.2% below VDD/3 on a second
     divider (0.3293 of vddq, 49.1 ohm at VDD/3). This is the design now.

  ========= =================== =================== ==============
  Corner    Pull-up (ohm)       Pull-down (ohm)     Codes
  ========= =================== =================== ==============
  tt        48.42 to 51.25      47.01 to 51.81      3/31, 3/17
  ss_hot    49.31 to 50.46      48.35 to 49.92      7/36, 7/46
  ss_cold   48.26 to 51.29      47.37 to 51.21      6/16, 3/23
  ff_cold   46.84 to 52.43      45.44 to 54.65      2/6, 1/23
  ========= =================== =================== ==============

  zqrep on transistors flips between the chosen fine code and its
  neighbour for both halves at every corner, and the comparator offset is
  below 0.05 mV with the preamp at a VDD/3 common mode. The margin left at
  ff_cold is 0.44 ohm at VDD/10 and 0.35 ohm at VDD/2, about one fine code,
  so a txout that bends less at its low fine codes is the lasting fix.

  At the crossed corners the same design gave (``benches/zcal.py`` through
  ``benches/simenv.py``, with the typical corner's parameter file standing in
  for the keys that calibration does not use): tt with high passives 49.04
  to 50.62 and 47.83 to 50.59 ohm, tt with low passives 47.18 to 52.12 and
  46.08 to 53.01 ohm, ff at 1.71 V and 125 C with high passives 49.60 to
  50.56 and 48.93 to 49.72 ohm, where the transistor comparator sat 1.4 and
  1.0 mV below the model's flip (two codes) and neither half flipped at its
  neighbour, and ss at 1.71 V and -40 C with low passives 45.39 to 53.84 ohm
  for the pull-up and 44.58 to 56.59 ohm for the pull-down, which misses at
  both ends (listed as dr1_margin).

No pull-down code in the window at ss, 1.71 V, -40 C, low resistors
  The impedance sweep (benches/zsweep.py at ``ss:1.71:-40:low:low``,
  schematic) finds no pull-down code that keeps all three levels inside 45
  to 55 ohm. Code 1 at fine 63 gives 47.2, 49.4 and 55.4 ohm at VDD/10,
  VDD/4 and VDD/2, and code 2 at fine 0 gives 47.9, 52.4 and 71.5 ohm. At
  code 1 the V/I rises 17% from VDD/10 to VDD/2, and code 2 adds half the
  finger width of code 1, so no fine code bridges the gap. With the coarse
  fingers 7/6 wider
  (pull-up 2.68, 5.37 and 10.73 um, pull-down 1.17, 2.33 and 4.67 um, bases
  unchanged) the same sweep gives 46.1, 48.2 and 54.0 ohm at code 1/56, and
  ss_hot lands on code 6 for both halves instead of code 7. The change is
  proposed for txout and not applied yet. The pull-down was later rebuilt on
  low-Vt fingers with a 5-bit code (Pull-down bend at the low-resistor
  corners), which mended it.

Replica subcircuits from another cell's file
  zqrep first used txout's own unit and switch subcircuits, which only the
  whole netlist holds, and signoff stopped on "the schematic of zqrep has no
  .subckt txout_zpsw". zqrep now carries its own copies, and
  tests/test_cells.py checks that they match txout's device for device.

Pad resistor in the driver's path
  The 50 ohm line meets the slice at the bond pad, but the driver and the
  far-end termination sat behind the pad cell's series poly (4.85 ohm at tt,
  6.15 at ss_hot, 5.30 at ss_cold, 3.99 at ff_cold), and zqrep's replica
  holds no copy of it. Calibration centred txout's own output on 50 ohm, and
  the zcal bench, which held that output with no pad cell, never saw the
  rest. With the bench holding the bond pad behind the pad cell, the
  calibrated pull-up read 55.12, 56.22 and 55.52 ohm at VDD/4 at tt, ss_hot
  and ss_cold, and the pull-down 55.69 and 55.15 ohm at VDD/2 at ss_hot and
  ss_cold (design runs of the zcal bench on 4e0f368, on the codes that the
  logic found).
  A replica that copies the resistor would need about 6 ohm more pull-up
  strength at ss_hot, where calibration already ends on coarse code 13 of
  15. The resistor therefore feeds only the receivers' gates now, and
  txout's output and the termination join the bond pad ahead of it, with
  txout's own ballasts guarding its drains. On the same codes the bond pad
  then reads as txout's output did.

  ======================= ============ ============ ================
  Corner                  Pull-up      Pull-down    Codes
  ======================= ============ ============ ================
  tt                      48.47        47.93        4/39, 7/46
  ss_hot                  49.36        48.60        13/42, 30/45
  ss_cold                 48.45        48.17        9/39, 8/51
  ff_cold                 47.26        46.93        1/30, 1/41
  tt 1.71 V -40 C         47.73        47.61        4/44, 4/47
  tt 1.71 V 125 C         48.96        48.22        6/45, 16/46
  tt 1.89 V -40 C         48.03        47.70        3/30, 3/50
  tt 1.89 V 125 C         49.05        48.30        5/34, 14/41
  ss 1.89 V -40 C high    48.71        48.20        6/40, 7/43
  ss 1.89 V 125 C high    49.41        48.64        10/42, 25/50
  ff 1.71 V -40 C low     46.80        46.63        2/35, 2/33
  ff 1.71 V 125 C low     51.45        48.16        3/38, 9/47
  ff 1.89 V 125 C low     51.44        48.38        2/37, 8/38
  ======================= ============ ============ ================

  The table gives the level farthest from 50 ohm of each half in ohm at the
  bond pad (zcal bench with the pad cell, extracted txout, design runs on
  00643fd), and every level lies at least 1.63 ohm inside 45 to 55 ohm.
  The launch level into 50 ohm rose from 48.51% (clean-clone CI run of
  df2f516) to 50.81% of VDD at tt (deemph, design run on 00643fd), so
  its row's bounds were derived again from 45 to 55 ohm at the bond pad.
  The planted pad_resistor_turned fault turns the same resistor, which now
  carries no current in the de-emphasis bench, so it no longer moves the
  launch level (pending item dq:faults:pad_resistor_turned).

  In the clean-clone CI run of 00643fd every row stayed met. txdj fell from
  7.77 and 7.33% UI to 6.86 and 7.05% UI at ss_hot and ss_cold, and the lane
  at tt rose from 18.20 to 18.60 pJ/bit with the larger swing into the
  lower termination. The stage bench, txout alone on its bench sources,
  rose from 7.57 to 9.28% UI at ss_hot with a pad skew of -7.22 ps, against
  its 11% UI row. That rise has not been traced yet.

Transmitter jitter
------------------

Pattern tail at the near-end pad
  The first txdj runs at ss_hot and ss_cold stopped with "the crossings match
  no stretch of the bits sent". ser8 keeps sending its last word once the
  bench's data ends, and the pad lags the launch by about 2.66 ns, so the last
  crossings belonged to no part of the PRBS7 sequence. The measurement window
  now closes at the time the last bit would leave with no lag, which still
  leaves 140 bits after settling with 22 words.

De-emphasis pattern run at the slow corners
  ``benches/deemph.py --pattern --tap 0`` stops with "pad edge after 15002 ps
  not found within a UI" at ss_hot and ss_cold, because it looks for each pad
  edge within one UI of its clock edge and the clock-to-pad delay there is
  480 to 550 ps. Its wave file is still written, so the stage delays of the
  sizing attempts were read from it, but it gives no figures at those
  corners. The txdj bench, which matches each crossing to its bit, is the
  one that judges the slow corners.

Minimum selector in the 1-unit branch
  The selector tri-state inverters scale with the branch and stopped at
  0.5 um N and 1 um P, and the 1-unit branch's d node then had a time
  constant of 106 ps at ss_hot and 119 ps at ss_cold (txdj, schematic),
  against 100 ps. A floor of 1 um N and 2 um P brought it to 73 and 76 ps.

Pad rise against fall skew at the slow corners
  With the predrivers as they were, the txdj bench (schematic, tap 0, 22
  words, 10 ps largest step) gave a falling crossing 16.2 ps behind the rising
  one at ss_hot and 10.9 ps at ss_cold, against 5 ps, and dj_pct of 10.3 and
  8.3. The pad's rise is held back by the pull-down turning off (pdg falls
  after pug), and its fall follows the pull-up turning off, because the
  far-end termination pulls the pad low by itself. The chains were therefore
  sized separately from their off edges. The attempts, with skew given as
  rising less falling offset:

  1. Off edges made fast in both chains (NAND P 5 to 10 um, pu2 N 10 to 16,
     pug P 100 to 130, AOI N 6 to 10, pd2 P 20 to 32, pdg N 24 to 40, per 33
     units). The de-emphasis pattern run put the fall 28 ps (ss_hot) and 48 ps
     (ss_cold) ahead of the rise, so the step was far too large and moved the
     two corners apart.
  2. The pull-up part of attempt 1 alone gave 44 and 46 ps in the same run.
     With attempt 1 this separates the two chains: the pull-up widths move
     both corners alike, and the pull-down widths move ss_hot against ss_cold.
  3. About a sixth of attempt 1's pull-up step, and a tenth of its pull-down
     step in the other direction (NAND P 6, pu2 N 11, pug P 105, AOI N 5.5,
     pd2 P 18, pdg N 22). txdj gave +10.35 ps at ss_hot and +3.78 ps at
     ss_cold, dj_pct 9.23 and 7.37, largest time constant 91.6 and 94.3 ps
     (the mux output xn_b).
  4. A third of attempt 3's change taken back (NAND P 5.6, pu2 N 10.7, pug P
     103.5, AOI N 5.7, pd2 P 19.2, pdg N 22.9). txdj gave -0.80 ps at ss_hot
     and -5.59 ps at ss_cold, dj_pct 7.44 and 7.25.
  5. Interpolated between attempts 3 and 4, three tenths of the way back to 3
     (NAND P 5.7, pu2 N 10.8, pug P 104, AOI N 5.65, pd2 P 18.85, pdg N
     22.65). txdj gave +3.07 ps at ss_hot and -2.98 ps at ss_cold, dj_pct
     7.61 and 7.30, even and odd bits 501.71 and 498.29 ps (ss_hot), largest
     time constant 91.6 and 94.3 ps (xn_b). This sizing is kept.

  Of the remaining 36 to 38 ps of spread, most is intersymbol interference at
  the near-end pad. A crossing after a single bit comes 20 to 25 ps earlier
  than one after a longer run, against 10 ps of on-chip ISI and 5 ps of
  reflections in the budget.

  The skew moves by about 10 ps for a 0.4 um change of the NAND PMOS (with the
  other widths in proportion), because each pad edge is set by contention
  between the chain turning on and the other turning off. The drawn stage's
  extracted run will need the same centring.

Shared deck helpers changing under a run
  txdj first took its deck writer, clock phases and word-clock search from the
  lane bench. The lane bench was rewritten while a pair of txdj runs was
  starting, and both stopped at once on a missing function. txdj now carries
  its own small deck writer and word-clock search, with the lane's source
  resistances, edges and reset time.

Lane speed and start-up
-----------------------

Lane measurement stopped on repeated time points
  A lane at ff_cold ran to its end, and the measurement then stopped with
  "time is not increasing". ngspice had placed three time points at 123 ns
  closer together than ``wrdata`` with ``numdgt=7`` can print (eight
  significant digits, which resolve 10 fs at that time), so the three rows
  read alike. Every bench that writes waves now sets
  ``numdgt=16``, which prints a time point's double exactly, and the reader
  names the two rows and the setting when two times are equal.

Lone one lost at the first word at ss_cold
  A lane at ss_cold on the typical corner's codes lost PRBS bit 18, a lone one
  after four zeros, in the first received word. The slicer decided it
  correctly. Its input was 29 mV above vr0 at the ckr crossing, and with that
  small an input the slicer's q crossed mid-rail about 0.5 ns after ckr. The
  demux captured q0 on ckf, which came only 440 ps after ckr because the
  strobe path's duty cycle is 43% at ss_cold, so the capture flop took the old
  value. Larger inputs settle in about 0.3 ns, which left little more than
  100 ps at that corner. It was a receiver fault, not start-up. The demux now
  clocks both capture flops through four inverters (125 ps at tt, 170 ps at
  ss_cold, 100 ps at ff_cold), which keeps the latency and leaves the move to
  ckr its setup slack.

Lane spent a quarter of its time points on source corners
  The lane took 47 CPU minutes at tt on a loaded machine (26 when it ran
  alone) for 182 ns: 17702 accepted and 3214 rejected time points, 87000 Newton iterations at
  about 31 ms each, 76% of it in device evaluation. A histogram of the steps
  showed them bunched right after the corners of the four clock sources,
  because ngspice cuts its step to a tenth of the last one after every source
  breakpoint. Trapezoidal integration was kept, since gear took 35% more
  accepted time points over the first 20 ns. The clocks and the two neighbours are now
  smooth tanh edges with the same 10-90% time, which set no breakpoints, the
  separate word clock run was folded into the lane (its ck250 is checked
  against the word changes afterwards), and 34 words with an 8 ns tail are
  simulated, which still compares 256 bits at tt and ss_cold. The lane then
  took 31 CPU minutes on the same loaded machine for 154 ns, with 61400
  iterations. The 15-minute budget is not met. Before the first time point
  a lane spends about 125 s, of which 63 s is parsing (ngspice's subcircuit
  and parameter expansion time includes the parsing time).

Lane profile and ngspice options
  A profile of the lane at tt (``.option acct``, the ngspice log and perf)
  put 76% of the 1519 s transient in device evaluation, 155 s in
  factorisation, 52 s in the solve and 52 s in the truncation check. About
  2900 BSIM4 devices and 376 poly resistors make the load, with 1200 in the
  transmitting slice and 960 in the receiving slice. The mean accepted step
  is 14.4 ps, only 6% of the steps sit at the 25 ps ceiling, and 24% of the
  attempted points are rejected on truncation error, none on Newton
  failure. About 4.3 Newton iterations go into each attempted point. The
  70 steps of the reset and data sources added about 7 points each.

  ``set skywaterpdk`` in .spiceinit skips checks while the kit is read
  (start-up from 122 s to 72 s with the same operating point), and the
  resets and data words are now tanh edges like the clocks. These are kept.
  A looser truncation tolerance (trtol 14) saved a further quarter but moved
  the eye by 1.0% and the strobe by 8 ps, so it was not kept.

Device bypass started the ff_cold lane from a wrong state
  ``.option bypass=1``, which keeps a device's last evaluation while its
  terminal voltages stay inside the Newton tolerances, cut the tt lane's
  device evaluation by a fifth with the figures within 0.2%, and the tt,
  ss_hot and ss_cold chain lanes ran clean with it. At ff_cold the lane
  received nothing: the strobe's ckr stopped after 4 ns and the DQ pad sat
  near 1.8 V. The same deck without bypass, over its first 12 ns, starts
  with ckr low and the pad near 0.9 V and toggles from 5 ns, where the
  bypassed run already differed at time zero. Bypass is off again. The step-size runs also showed that the ckr and rck edges move by
  17 to 20 ps between trtol 1 and the lane's trtol 7 on a 25 ns deck, while
  the far-end pad edges move by 3.4 ps or less, so the lane's strobe timing
  carries an error of that size.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings of
process, supply, temperature and passives that the specification's ranges
allow. A corner is written process:vdd:temp:res:cap and given to
``benches/simenv.py`` in place of a locked name. Every figure is from the
schematic. CPU time is that of the bench with its ngspice runs on one thread,
on a machine shared with other runs, so wall time was up to twice as long.
Each run folder under build/runs/crossed keeps the header and the cell
netlist that it used. txout and demux changed
during these runs, so the demux runs at the two typical crossings used the
version with delayed capture clocks and the others the version before it.

=================================== ===================== ===== ========================================
Bench                               Corner                CPU s Figures
=================================== ===================== ===== ========================================
txclk.py                            ss:1.71:-40:low:low   103   duty_error_pct 0.279, skew_ps 2.79, ck_to_cq_ps 251.32
ser8.py                             ss:1.71:-40:low:low   297   bits 256, errors 0, post_errors 0, stream_delay_ps 333.7
demux.py                            ss:1.71:-40:low:low   211   bits 92, errors 0, rq_delay_min_ps 301.7, rq_delay_max_ps 318.1, rq_setup_ps 657.4
pad.py                              ss:1.71:-40:low:low   1     cpad_ff 209.28, rpad_ohm 4.014
dlysweep.py --codes 0,1,31,32,62,63 ss:1.71:-40:low:low   140   min_delay_ps 3154.62, max_delay_ps 4234.18, duty_ckr_pct 43.56, skew_ckf_ps 23.32
zsweep.py                           ss:1.71:-40:low:low   246   pullup_ohm 54.174, pulldown_ohm 55.372, odt_ohm 55.372, zcu 3, zpu 48, zcd 1, zpd 63
trim_odt.py                         ss:1.71:-40:low:low   1130  no figures, the bench stopped (see the design notes)
slicer.py                           ss:1.71:-40:low:low   55    offset_raw_mv 2.25, offset_mv 2.62, trim_r 17, trim_f 18, clk_q_ps 464.0
slicer.py --rxref                   ss:1.71:-40:low:low   57    rxref_vref_error_mv 0.569, trim_step_min_mv 2.3850, trim_step_max_mv 2.3860, trim_low_mv -38.164, trim_high_mv 35.783
deemph.py                           ss:1.71:-40:low:low   148   range_db 7.765, min_step_db 0.312
txclk.py                            ff:1.71:125:high:high 86    duty_error_pct 0.565, skew_ps 5.64, ck_to_cq_ps 248.04
ser8.py                             ff:1.71:125:high:high 258   bits 256, errors 0, post_errors 0, stream_delay_ps 215.4
demux.py                            ff:1.71:125:high:high 193   bits 92, errors 0, rq_delay_min_ps 203.3, rq_delay_max_ps 206.4, rq_setup_ps 793.4
pad.py                              ff:1.71:125:high:high 1     cpad_ff 192.15, rpad_ohm 6.117
dlysweep.py --codes 0,1,31,32,62,63 ff:1.71:125:high:high 141   min_delay_ps 2839.22, max_delay_ps 4031.57, duty_ckr_pct 63.43, skew_ckf_ps 7.43
zsweep.py                           ff:1.71:125:high:high 240   pullup_ohm 49.534, pulldown_ohm 49.564, odt_ohm 49.564, zcu 5, zpu 41, zcd 6, zpd 44
trim_odt.py                         ff:1.71:125:high:high       not run
slicer.py                           ff:1.71:125:high:high 45    offset_raw_mv 5.25, offset_mv 5.12, trim_r 16, trim_f 18, clk_q_ps 289.0
slicer.py --rxref                   ff:1.71:125:high:high 38    rxref_vref_error_mv 0.528, trim_step_min_mv 2.3970, trim_step_max_mv 2.4230, trim_low_mv -38.457, trim_high_mv 36.251
deemph.py                           ff:1.71:125:high:high 52    range_db 8.438, min_step_db 0.362
txclk.py                            tt:1.8:25:high:high   83    duty_error_pct 0.078, skew_ps 0.82, ck_to_cq_ps 249.67
ser8.py                             tt:1.8:25:high:high   182   bits 256, errors 0, post_errors 0, stream_delay_ps 235.2
demux.py                            tt:1.8:25:high:high   147   bits 92, errors 0, rq_delay_min_ps 222.0, rq_delay_max_ps 229.8, rq_setup_ps 759.8
pad.py                              tt:1.8:25:high:high   0     cpad_ff 200.30, rpad_ohm 5.589
dlysweep.py --codes 0,1,31,32,62,63 tt:1.8:25:high:high   126   min_delay_ps 2903.23, max_delay_ps 4079.89, duty_ckr_pct 50.76, skew_ckf_ps 9.19
zsweep.py                           tt:1.8:25:high:high   164   pullup_ohm 50.828, pulldown_ohm 48.743, odt_ohm 48.743, zcu 4, zpu 27, zcd 3, zpd 44
trim_odt.py                         tt:1.8:25:high:high         not run
slicer.py                           tt:1.8:25:high:high   34    offset_raw_mv 4.75, offset_mv 4.88, trim_r 16, trim_f 18, clk_q_ps 307.7
slicer.py --rxref                   tt:1.8:25:high:high   52    rxref_vref_error_mv 0.409, trim_step_min_mv 2.5420, trim_step_max_mv 2.5440, trim_low_mv -40.684, trim_high_mv 38.148
deemph.py                           tt:1.8:25:high:high   48    range_db 8.366, min_step_db 0.355
txclk.py                            tt:1.8:25:low:low     103   duty_error_pct 0.078, skew_ps 0.82, ck_to_cq_ps 249.67
ser8.py                             tt:1.8:25:low:low     227   bits 256, errors 0, post_errors 0, stream_delay_ps 235.2
demux.py                            tt:1.8:25:low:low     160   bits 96, errors 0, rq_delay_min_ps 222.0, rq_delay_max_ps 229.7, rq_setup_ps 759.9
pad.py                              tt:1.8:25:low:low     1     cpad_ff 200.30, rpad_ohm 4.232
dlysweep.py --codes 0,1,31,32,62,63 tt:1.8:25:low:low     119   min_delay_ps 2552.86, max_delay_ps 3573.89, duty_ckr_pct 50.21, skew_ckf_ps 9.29
zsweep.py                           tt:1.8:25:low:low     193   pullup_ohm 52.333, pulldown_ohm 46.316, odt_ohm 46.316, zcu 2, zpu 46, zcd 2, zpd 28
trim_odt.py                         tt:1.8:25:low:low           not run
slicer.py                           tt:1.8:25:low:low     34    offset_raw_mv 4.75, offset_mv 3.12, trim_r 17, trim_f 19, clk_q_ps 307.4
slicer.py --rxref                   tt:1.8:25:low:low     40    rxref_vref_error_mv 0.419, trim_step_min_mv 2.5210, trim_step_max_mv 2.5220, trim_low_mv -40.345, trim_high_mv 37.828
deemph.py                           tt:1.8:25:low:low     49    range_db 8.015, min_step_db 0.326
=================================== ===================== ===== ========================================

These results need action. The pull-down at ss:1.71:-40:low:low gives
55.37 ohm against 55 ohm with the fine code at the top of its range. The ckr
duty cycle runs from 43.6% (ss:1.71:-40:low:low) to 63.4%
(ff:1.71:125:high:high), for which no limit is written. trim_odt stopped at
ss:1.71:-40:low:low on an unresolved slicer decision. The slicer trim search
also leaves up to 5.1 mV where about 1.2 mV is expected, inside the 12 mV of
the specification. Every other figure lies inside the limits that the
benches, the specification and the design review give.

Some runs were cut short or left out, because the full set did not fit the
time available:

- ``benches/dlysweep.py`` ran codes 0, 1, 31, 32, 62 and 63 only (the ends,
  the major carry and the range). A full sweep at ss:1.71:-40:low:low was
  stopped after 17 codes and 426 CPU s. With these codes the range is 2.16 UI
  (ss:1.71:-40:low:low), 2.38 UI (ff:1.71:125:high:high), 2.35 UI and 2.04 UI
  (tt with high and low passives), above the 1.6 UI of the design review but
  at two crossings below the 2.25 UI of the plan's block table, which the
  locked tt (2.20 UI) and ff_cold (1.78 UI) runs also miss. The steps seen
  are 16.8 to 21.8 ps.
- ``benches/trim_odt.py`` ran at ss:1.71:-40:low:low only (1130 CPU s,
  with the typical impedance codes, which it uses at every corner but tt).
  It found trims 17 and 18 with the slice isolated and then stopped in the
  terminated search on an unresolved decision, so it gave no figures (see
  the design notes).
- ``benches/slicer.py --rxref`` stood in for the rxref part of trim_odt.
- ``benches/deemph.py`` ran with SIGNOFF_CORNER set to tt and the impedance
  codes that zsweep found at the same crossing, because it reads its codes by
  corner name before its options (see the design notes).

One reset retimer for the byte lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The release of rst is retimed once in txclk and reaches every ser8 as a timed
path. rstn (active low, from the logic) sets two flops clocked on falling ck
and a two-stage driver (1/2, then 8/16) sends rst along the spine. ck keeps
running while the dividers are held, and rst is released a full ck period
before the dividers' next falling edge. ser8 keeps its port list and takes rst
without a synchroniser. These cells are now cells/txclk.spice and
cells/ser8.spice, and the slices and benches drive rstn.

``benches/ser8pair.py`` places two ser8s at the ends of an estimated spine
(1.2 mm of 0.6 um kit M3 at 0.2 fF/um in eight segments, with the reset and
clock inputs of the fourteen slices between them as capacitors), each with
its own clock receivers fed from the bench phases along the spine, and the
near txclk driving rst. It steps the release of rstn across one ck period and
checks that the first two rising edges of both ck250 outputs lie within a
quarter of a ck period of each other, with the right period. The runs below were made with the same cells before they replaced
the earlier ones in cells/ (``make dr13`` runs the bench).

======= ============================== ======== ============ =============== ========== ========= ===== ==============
Corner  Sweep                          Releases Phase errors ck250 skew (ps) Setup (ps) Hold (ps) CPU s Capture phases
======= ============================== ======== ============ =============== ========== ========= ===== ==============
ss_cold one period, 50 ps from 2.00 ns 20       0            23.6            473.2      524.8     589   2
ss_cold fine, 10 ps from 2.64 ns       9        0            23.6            473.2      524.8     248   2
ff_cold one period, 50 ps from 2.00 ns 20       0            12.7            682.4      315.7     890   2
ff_cold fine, 10 ps from 2.59 ns       9        0            12.7            682.4      315.7     370   2
======= ============================== ======== ============ =============== ========== ========= ===== ==============

The coarse sweeps cover one ck period in 50 ps steps, and the fine sweeps
cover the 80 ps around the edge where the retimer moves the capture by one
ck period, in 10 ps steps. The 100-step sweep of the design review (10 ps
over the whole period) was not run, because a release costs about 30 to 45 CPU
s at these corners. In every run both ends left reset on the same edge.
Setup is the time from rst to the dividers' falling edge and hold the time
from the launching falling edge to rst, the worse of the two ends.

The txclk and ser8 benches were run with the new cells at the four locked
corners, from copies that instantiate the new txclk (rstn released at 2 ns in
the txclk bench and at 4.15 ns in the ser8 bench, through 1 kohm). Figures in
parentheses are from the earlier cells at the same corner. CPU s is given for the txclk and the ser8 run. The last
column counts falling ck edges from the release of rst at the ser8 pin to the
first capture edge. It is 2 where the earlier cells gave 4, because the two
synchroniser edges now lie before that pin. The latency is 4.34 UI at tt
with both versions, and 4.09 UI at ss_cold against 4.10 UI with the earlier cells at
ss:1.71:-40:low:low, which sets the same devices, because neither cell holds
a kit resistor or capacitor.

======= ============= =========== ============= ================================ ======================= ====== ================
Corner  Duty error %  Skew ps     txclk uA      ser8 errors / bits, stream delay d setup / hold ps       CPU s  Edges to capture
======= ============= =========== ============= ================================ ======================= ====== ================
tt      0.073 (0.078) 0.73 (0.82) 699.1 (698.7) 0 / 256, 235.2 ps                2.1 / 39.8 (2.1 / 39.8) 81/402 2
ss_hot  0.470 (0.470) 4.70 (4.70) 675.0 (672.2) 0 / 256, 321.6 ps                tt only                 71/206 2
ss_cold 0.279 (0.279) 2.79 (2.79) 649.8 (647.1) 0 / 256, 333.7 ps                tt only                 76/249 2
ff_cold 0.433 (0.433) 4.33 (4.33) 730.3 (730.1) 0 / 256, 172.2 ps                tt only                 74/257 2
======= ============= =========== ============= ================================ ======================= ====== ================

Design notes
~~~~~~~~~~~~

Pull-down linearity at ss, 1.71 V, -40 C with low passives (``benches/zsweep.py``)
  The pull-down reaches 50 ohm only at coarse code 1 with the fine code at 63,
  and there it gives 47.20, 49.44 and 55.37 ohm at VDD/10, VDD/4 and VDD/2.
  The figure at VDD/2 misses the 45 to 55 ohm of the specification, and no
  fine code is left at the top. Coarse code 2 spans 39.7 to 56.6 ohm over the
  fine range and is no better. With the poly low, the NMOS control device
  carries a larger share of the unit's resistance, and at ss and -40 C its
  threshold is highest, so it leaves deep triode as the pad rises and the V/I
  at VDD/2 is 17% above that at VDD/10. The locked ss_cold corner (high
  passives) needs coarse code 2 and gives 48.4 to 51.7 ohm. Not mended yet.

Strobe clock duty cycle at ff, 1.71 V, 125 C (``benches/dlysweep.py``)
  The ckr duty cycle is 58.0% at code 0 and grows to 63.4% at code 62 at
  ff:1.71:125:high:high, and dqs leaves dqsamp at 56.8%. At
  ss:1.71:-40:low:low it is 44.5 to 43.6% with 23 ps of ckr to ckf skew, and
  at both typical crossings it stays within 50.0 to 50.8%. The duty trims of
  dqsamp and of the delay stages were set at tt, and each stage adds to the
  error as the P/N strength ratio moves, which the growth with the code shows.
  The open item on the strobe duty cycle covers ss_cold only, and this corner
  is worse and of the opposite sign.

Slicer trim search off by up to two codes (``benches/slicer.py``)
  Both slicers have the same raw offset at each crossing (no mismatch), and a
  trim step is 2.39 to 2.42 mV, so the trim should leave at most about
  1.2 mV. The search leaves more at three crossings: at ff:1.71:125:high:high
  slicer r ends at code 16 with -5.12 mV while slicer f ends at 18 with
  -0.12 mV, at tt:1.8:25:high:high they end at 16 and 18 with -4.88 and
  0.12 mV, and at tt:1.8:25:low:low at 17 and 19 with -2.12 and 3.12 mV. The
  figures meet the 12 mV of the specification. The cause was not found. Each
  probe is the first decision after an operating point, which the note on the
  trim bench below shows can be slow to resolve.

deemph bench at a crossed corner
  ``benches/deemph.py`` looks up the corner's impedance codes in
  ``benches/zcodes.toml`` before it reads its options, so it stops at any
  crossed corner even when all four codes are given. It was run with
  SIGNOFF_CORNER set to tt and the codes that zsweep found at the crossed
  corner passed as options, so it prints "corner tt" while its header is the
  crossed corner's.

Cost of the long block benches at a crossed corner
  The full dlysweep took 426 CPU s for its first 17 codes at
  ss:1.71:-40:low:low and trim_odt took 1130 CPU s there, so the whole set at
  four crossings would not have fitted. dlysweep was run with codes 0, 1, 31,
  32, 62 and 63 (ends, the major carry and the range), and trim_odt at that
  one crossing. ``benches/slicer.py --rxref`` stood in for the rxref part.

Reset retimer launched on rising ck (``benches/ser8pair.py``, ss_cold)
  The retimer in txclk first released rst on rising ck, to reach the ser8
  dividers half a period before the falling edge that they clock on. At
  ss_cold rising ck to rst at the near ser8 took 530 ps (two flops, two
  inverters, and about 530 fF of spine and reset inputs), so rst arrived
  25 ps after the dividers' edge. The retimer now clocks on falling ck, and rst
  is a full-period path to the next falling edge. At ss_cold it is released
  525 ps after the launching edge and 473 ps before the next one.

One txclk driving ck along the spine (``benches/ser8pair.py``, ss_cold)
  With ck and ckb taken from one txclk along 1.2 mm of spine to both ser8s,
  ck reached the near ser8 at about 35% duty cycle at ss_cold (high from 4.377
  to 4.713 ns), because txclk's 5/10 output inverters are sized for
  one slice and about 90 fF. The bench now gives each end its own clock
  receivers from the bench phases along the spine, as the transmitting slice
  has, and only the near txclk's retimer drives rst. Clock distribution for
  sixteen slices from one txclk is not designed yet.

Unresolved first decision in the trim bench at ss, 1.71 V, -40 C (``benches/trim_odt.py``)
  At ss:1.71:-40:low:low the terminated trim search stopped at its third step
  with "holds q between the rails at a decision". Slicer r's q sits at
  0.68 V from the operating point until the first rising ckr at 3.94 ns, is
  at 0.52 V 600 ps later when the bench reads it, and only reaches ground
  after ckr falls. The SR latch leaves the operating point balanced, and the
  first evaluation, with the input within a trim step of the threshold, is
  too weak to tip it in time at this corner, where slicer.py gives 464 ps
  clock to q. The bench counts decisions from 3 ns, which takes in that first
  edge. Not mended yet. Counting from
  the second ckr edge, or starting the latch from a set state, would remove
  it.

Limits not met yet
------------------

Each item is on the pending list. The figures are from the schematic at the
run named, and each attempt is given with what it gave.

Lane CPU time (``make lane-effort``, tt)
  Against 15 CPU minutes for 256 compared bits, with the codes of the make
  target and 0 errors in every run:

  1. 47.4 CPU minutes for 182 ns at first, 30.9 after smooth clock edges,
     the word-clock run folded into the lane and 34 words (a machine loaded
     with 8 to 13 runs). Gear integration took 35% more time points.
  2. From a baseline of 27.5 to 30.8 CPU minutes on this machine (eye
     352.79 mV, 0.787 UI, strobe 66.6 ps, 14.311 pJ/bit), ``bypass=1`` gave
     23.4 to 26.5 minutes with the figures within 0.2%, and trtol 14 on top
     of it 18.2 minutes, with the eye 1.0% lower and the strobe 8 ps later,
     so it was not kept.
  3. bypass with faster kit reading and smooth reset and data sources:
     24.7 minutes under the baseline's load and 23.2 minutes on a quieter
     machine (eye 351.97 mV, 0.790 UI, strobe 67.4 ps, 14.319 pJ/bit), and
     the chain lanes at tt, ss_hot and ss_cold took 22.5 to 23.6 minutes.
     Bypass then gave a wrong lane at ff_cold (note above) and was taken
     out, so the lane keeps only the faster kit reading and the smooth
     sources, about 50 s below the baseline.

  Options that keep the figures do not reach the budget. What is left lies
  in the number of time points, which the truncation tolerance sets, and in
  the device count of the deck.

Block runs of the chain
  430 to 650 CPU s of ngspice a corner (tt 433, ss_hot 457, ss_cold 446,
  ff_cold 646), against about 4 minutes aimed at. The zqdac table, the unit
  sweep and the pulse decks were cut down (design notes above); the strobe
  delay table (144 s at tt) is the largest part left.

vref shift with cal asserted (``make dr2``, tt)
  1.72 mV peak against the design review's 1 mV; the mean shift is 0.29 mV.
  The kickback changes so far were aimed at the trim references and the
  decision, not at this shift: a 12 x 0.5 um pair with 1.8 pF hold capacitors
  kicked vr0 by 13 mV, and an 11 x 0.35 um pair with 5 pF brought that down;
  an always-on gate in series with vr made the selector's kick common mode,
  where it had moved the decision by 10 mV. No change aimed at vref itself has
  been made yet. Not run at ss_cold.

Strobe clock duty cycle at ss_cold (``make dr5 CORNER=ss_cold``)
  ckr duty cycle 43.3 to 44.3% and ckf skew 23 ps, most of it from dqsamp
  (46.0% at dqs), and 63.4% at ff, 1.71 V, 125 C with high passives. The demux
  now delays its capture clocks, which removed the bit lost at ss_cold, but
  the duty cycle itself has not been trimmed at the slow corner.

txout supply power (``make power``, tt)
  7.88 mW from vdd at tap 8 against the 5.0 mW of the power budget, after
  five recorded cuts from 9.47 mW (Power cuts held against txdj, above). The
  first drawn stage, with one mux for the whole array, drew 4.71 mW.

Pull-up margin at ss, 1.71 V, -40 C with low passives (``make dr1``)
  The calibrated pull-up reads 53.59, 48.69 and 45.74 ohm at VDD/4, 3VDD/8
  and VDD/2 (code 5/46), inside 45 to 55 ohm but 0.74 ohm from its end,
  where 1 ohm is aimed at. Its V/I spreads 7.85 ohm there, which would allow
  1.07 ohm at each end if zqrep's null at VDD/3 centred it. No attempt has
  been made on it yet.

Pad skew on the 5-bit pull-down unit (``make txdj``, clean-clone CI run of f0a5858)
  txdj's rising less falling crossing offset at the near-end pad reads
  +7.62 ps at ss_cold and +3.48 ps at ss_hot, against +4.79 and +0.43 ps on
  the 4-bit unit (CI run of 0489b07) and the 5 ps budget; dj_pct is 5.61
  and 5.13% UI. The bench now runs on calibration's codes (zcd 8 with zpd
  51 at ss_cold, where it ran zcd 2 with zpd 63 before) on the low-Vt
  fingers, and the pad's rising crossings now come later than its falling
  ones; which of the two changes moved them is not measured yet. No attempt
  has been made on it yet; the drawing loads the branches again, and the
  balance is to be set on it.

Tap trained at ss_cold
  In the clean-clone CI run of f0a5858 training on the model chose tap 0 at
  ss_cold, where it chose tap 4 in the run of 0489b07, and the transistor
  eye there came to 277.9 mV and 0.642 UI against 311.3 mV and 0.736 UI.
  Training keeps the tap with the widest dly window and the lower one on a
  tie, and its dly steps are about 20 ps, so taps 0 and 4 can tie. Both
  figures stay inside 80 mV and 0.5 UI; the model's eye at the chosen code
  is 311.6 mV and 0.742 UI.

First gate of the clock gate
  Three gates with the enable in the first gate of both paths are recorded
  above (Clock gate in the first gate). None is kept, and a gated stage
  draws 0.847 mW at tt with ck and ser8's data running.

CI time (``.ci/run`` on a clean clone, 8 cores)
  69 minutes of wall time (55 in the specification group, 11 in the faults),
  over the 30 minutes aimed at. Four chained lanes of 27 to 39 CPU minutes
  each run in parallel and set it. The lane and block-run items above are the
  attempts so far. With the routed logic flow as a bench, the clean-clone CI
  run of 6b95e27 took 102 minutes (specification group 87, faults 12): the
  flow started 26 minutes in and took 60 minutes beside the lanes. That of
  5102280 took 89 minutes (specification group 76, faults 10), with the
  flow at 50 minutes. That of 77e9393 took 34 minutes (specification group
  28, ended by the ff_cold lane 36 s after the flow on 4 threads). With the
  flow on 8 threads and its antenna rounds mended, that of e70c148 took 44
  minutes: set-up and unit tests 2, specification group 36, faults 6. The
  flow took 27 minutes and ended 9 minutes before the ff_cold lane, which
  ended the group; the lanes took 1,001 to 1,324 CPU s with the flow's
  threads beside them, against 819 to 1,134 in the run of 77e9393, so the
  lanes and block runs now set CI's time. The clean-clone CI run of 0489b07, on the cut
  stage, took 59 minutes: set-up and unit tests 4, specification group 46,
  faults 9, with two design runs beside it for its first 10 minutes. On the
  5-bit pull-down unit the CI run of 892694e took 66 minutes, and that of
  f0a5858 about 60 (specification group 45, faults 10). That of 19b600e,
  which adds the drawn stage's DRC, LVS and stage bench beside dq, took 76
  (specification group 54, faults 16), with the lanes at 1,114 to 1,589 CPU
  s and the flow at 5,395 CPU s against 945 to 1,431 and 4,462. With txout's
  extraction in every dq bench, that of ca85af8 took 59 minutes
  (specification group 41, faults 12). That of 7c6cae1 took 72 (set-up and
  unit tests 9, specification group 51, faults 12) with every dq row figure
  unchanged, so the same decks ran slower: the lanes took 1,165 to 1,522 CPU
  s against 991 to 1,352, the block runs 393 to 764 against 317 to 531 and
  the flow 5,513 CPU s against 4,672. That of 0af763c took 64 (set-up and
  unit tests 7, specification group 46, faults 11), again with every row
  figure unchanged, the lanes at 1,138 to 1,461 CPU s and the flow at 4,947.

Stage bench sources for each stream
-----------------------------------

The stage bench drives txout's ev, od, evp, odp, ck and ckb from bench
sources fitted to what ser8 and txclk give at the extracted txout's pins
(``make stage-sources``). Each stream now has its own 20-80% ramps and its own
launch for a rising and for a falling edge, timed from the ck rise to the
crossing at the pin. Before this change the four streams shared one pair of
ramps and one mean launch.

ser8's launch is set by the stream and by the direction of its edge. Over
five PRBS7 words no stream's launches in one direction spread by more than
2.3 ps, while the rise and the fall of one stream lie 29 to 133 ps apart. The
fit stops on a stream whose launches in one direction spread by more than
10 ps, because one launch for each direction could not stand for it. The
launches at the pins, from ser8 into the extracted txout (``make
stage-sources`` on the extraction of commit c7a02e1), are given below as
rising / falling, in ps after the ck rise.

====== ============== ============== ==============
Stream ss_hot         ss_cold        ff_cold
====== ============== ============== ==============
ev     301.2 / 381.5  300.1 / 399.4  169.2 / 206.5
od     257.8 / 318.6  260.1 / 334.4  144.6 / 173.7
evp    303.3 / 260.0  336.1 / 242.7  185.1 / 137.7
odp    380.9 / 310.1  425.1 / 291.7  219.6 / 163.1
====== ============== ============== ==============

With the fitted sources the bench's pins see each of these launches within
0.5 ps and each stream's ramps within 0.5%. The fit now runs at ff_cold too,
and the bench takes the zqdac's output at ff_cold's codes (zpu 30, zpd 41)
from ``benches/zqdac_rout.py``: vctlp at 0.2796 V behind 45.0 kohm and vctln
at 1.7238 V behind 45.9 kohm.

The stage bench's figures on the extracted txout are given below, before and
after the change. Each is a design run of ``signoff sim signoff/txout.toml
stage`` on the extraction of commit c7a02e1. That commit leaves the layout
script and the cells of ca85af8 unchanged, so this is the extraction that
txdj ran on in the clean-clone CI run of ca85af8.

======= ======= ============== ============== ============== =================
Corner  Sources dj_pct (% UI)  Pad skew (ps)  Even bit (ps)  Largest node (ps)
======= ======= ============== ============== ============== =================
ss_hot  before  7.626          +6.70          502.37         118.3
ss_hot  after   7.628          +6.71          502.36         118.4
ss_cold before  7.706          +2.35          503.99         118.7
ss_cold after   7.688          +2.42          503.97         118.7
ff_cold before  not run        not run        not run        not run
ff_cold after   6.777          -4.95          507.37         73.9
======= ======= ============== ============== ============== =================

The earlier table had no ff_cold sources, and the bench refuses a corner
without them, so there is no earlier ff_cold figure. At ff_cold the pad skew
is 0.05 ps inside the 5 ps budget that txdj holds it to. The stage row itself
is judged at ss_hot and ss_cold only.

txdj on the same extraction (clean-clone CI run of ca85af8) gives 8.48% UI at
ss_hot and 8.46% at ss_cold. The stage bench with the new sources reads 0.85
and 0.77% UI below it, inside the 2% UI that the two benches must agree
within at both slow corners.

The new sources moved the stage bench by at most 0.02% UI and its pad skew by
at most 0.07 ps. The retimers pass each stream on ck_g, so a launch does not
reach the pad as long as it stays inside their setup and hold window. The
pad's rise against fall offset still differs from txdj's (+6.71 against +2.42
ps at ss_hot, +2.42 against +3.90 ps at ss_cold), so the shared launch was not
its cause. What is left between the two benches lies in the parts that the
stage bench replaces with sources: txctl's outputs and the vctlp and vctln
lines (Stage row on txout alone, above), and the clock, whose edges move by
about 1 ps from period to period with ser8's data where txclk drives it
(``make stage-sources``) and not at all on the bench. Which of them sets the
0.8% UI has not been measured.

Stage drawn about a logic island
--------------------------------

``layout/txout.py`` now draws the stage in 249.4 by 130.9 um with its logic
in one island between two rows of 24 units. The clock gate, its drivers and
the four retimers stand at the island's centre, each branch's mux faces them
and runs straight into its own predriver, and the bundle sits in a met3
channel with a vss shield between each clock and every other track. The
layout script takes every gate's size and nets from cells/txout.spice.
``layout/txout_straps.py`` draws the met5 straps over each unit row, every
unit tied by its own stack, met4 bars across the island and the pins on met5
strips at the array's centre line, and estimates their series resistance.
DRC and LVS are clean (``signoff run signoff/txout.toml --only drc,lvs``).

Each attempt below is a txdj design run on the extraction (dj_pct in % UI at
ss_hot and ss_cold, then the even bit and the pad skew at ss_cold):

=========================================  ============  ==========  ==========
Attempt                                    dj_pct        Even (ps)   Skew (ps)
=========================================  ============  ==========  ==========
One-ended drawing, CI run of 0af763c       8.48, 8.46    not kept    +3.90
Island, no straps                          8.16, 8.40    508.57      +9.65
Island with straps                         8.65, 8.91    508.17      +10.73
xbckb 21/37                                not run, 10.51  494.77    +17.18
Pull-up off edge x0.92                     not run, 9.18   508.31    -5.10
Both                                       not run, 7.94   494.93    +1.45
xbckb 22.6/35.4, off edge x0.928, delays   8.43, 7.42    499.24      +0.73
Second delay inverter 1.5/3                7.62, 7.10    500.07      +1.32
Small fronts at 15 units (kept, 6bf1d81)   7.77, 7.33    499.50      +0.49
=========================================  ============  ==========  ==========

Two inverters now stand in front of each retimer's own input, and txdj
measures the hold there. On 6bf1d81 the thinnest hold is 135.2 ps at ff_cold
and 192.3 ps at tt, the data lead 126.9 ps at ss_cold, the flop's clock to
output 269.6 ps. The largest node stays xb8_d at 110.0 and 110.3 ps at
ss_hot and ss_cold against 100.

The layout script estimates 0.315, 0.301 and 0.241 ohm in series with the
array for the pad, vddq and vss straps, and 1.49 and 1.93 ohm from the clock
gate to its vdd and vss pins. ``make straps`` puts them in series with the
extraction: the calibrated pull-up moves by 0.723 ohm at tt and 0.773 ohm at
ss_cold and the pull-down by 0.579 and 0.580 ohm, inside 1 ohm, and the
clock gate's drop at the stage's vdd current (5.71 mA at tt, 5.19 mA at
ss_cold) is 19.5 and 17.7 mV, inside 20 mV (design runs).

The extraction's coupling (``layout/coupling.py``) gives at most 0.89 fF from
any stream into ck_g or ckb_g, against 18 to 25 fF on the one-ended drawing,
but 20.8 fF between the two clocks inside the mux and retimer cells and 16.0
to 26.5 fF of wire on each mux output d. The lanes, zcal, deemph and the
stage bench on this drawing are in the table of four versions below.


Annotated schematic against the extraction
  The first annotation of 6bf1d81 carried only the nets that had cw_ lines
  before: the bundle, the branch nets and the units' inner nets. txdj on that
  schematic gave 6.13 and 6.58% UI at ss_hot and ss_cold, 1.64% UI below the
  extraction at ss_hot, with a data lead of 236.6 ps against 155.1 and the
  flop's clock to output at 215.8 ps against 269.6. The extraction also
  loads nets that had no cw_ line: the pad strap (373.7 fF), the control and
  tap lines, the clock pins and the clock gate's inner nets (ck_n, ck_i,
  en_l), the retimers' inner nets (9.5 to 15.8 fF) and each mux half's inner
  node (15.6 to 36.6 fF). With those annotated as well (design runs, txdj
  with ``--schematic``):

  ==========================  ====================  ==============
  Figure                      Annotated schematic   Extraction
  ==========================  ====================  ==============
  dj_pct (% UI)               7.85, 6.73            7.77, 7.33
  Data lead (ps)              169.9, 144.0          155.1, 126.9
  Flop clock to output (ps)   253.8, 258.8          269.6, 263.5
  Largest node (ps)           107.3, 111.6          110.0, 110.3
  Pad skew (ps)               -5.52, +1.42          +0.19, +0.49
  Even bit (ps)               498.15, 502.00        497.0, 499.5
  ==========================  ====================  ==============

  The two agree within 0.08 and 0.60% UI at ss_hot and ss_cold.

Stage bench sources on the island
  ``make stage-sources`` on the extraction of 6bf1d81 gives ser8's crossings
  at txout's pins 1.4 to 22.5 ps earlier than on the one-ended drawing of
  c7a02e1 at ss_hot (ev rises 278.7 ps after ck against 301.2) and its ramps
  up to 25 ps faster, because each stream now enters a minimum inverter
  ahead of its retimer instead of the retimer's clocked inverter. On the new
  table the stage bench gives 7.57%
  UI at ss_hot and 7.50% at ss_cold (design runs), 0.20% UI above and 0.17%
  UI below txdj on the same extraction.

Supply power on the island
  ``make power`` at tt on the annotated schematic (design run) gives
  10.283 mW from vdd against 8.048 mW on the one-ended drawing's estimated
  wiring, and the strap bench's pattern run on the extraction 10.3 mW. By
  group (mW, annotated against estimated): clock gate 0.852 against 0.743,
  clock lines 1.547 against 0.912, retimers 1.197 against 0.823, muxes
  1.222 against 0.821, fronts 1.988 against 1.750, last stages 0.422
  against 0.434, switch gate lines 3.056 against 2.565. With oe low and ck
  running it gives 1.361 mW against 0.928. The clock lines' drawn wiring
  and the switch gate lines take most of the rise, then the muxes and the
  retimers with their two inverters each; the stage stays over the 7 mW
  aimed at (txout_power).

Held V/I points rang on the island drawing
  In the clean-clone CI run of 8c8a077, zcal stopped at tt, ss_hot and
  ff_cold: "the point has not settled" (pad current spread 7.77 uA against
  1.87 uA at tt, pull-down code 7/45 at 0.1 VDD). With trapezoidal
  integration the held pad current rang from one time point to the next on
  the island drawing's extraction, as the strap bench had found with its vss
  strap. zsweep's held decks now integrate with Gear, and the strap bench
  takes that from them. zcal on the same extraction then gives 48.47 and
  47.93 ohm at tt and 48.45 and 48.17 ohm at ss_cold (design runs), the
  same as on the one-ended drawing within 0.01 ohm.

Strobe launch edges still settling at ss_cold
  In the same CI run the chain at ss_cold counted the first of the transmit
  pair's four window edges as lost. The far-end crossings after the fourth
  to seventh ck edges lay 179.7, 184.5, 185.3 and 185.0 ps after the data's
  50% point, so the first lay 5.6 ps from the others against the chain's
  5 ps spread. The model then gave the slicers no data, training timed out
  on its safe codes, and the model's eye, its agreement with the lane and
  the sampling agreement failed; the transistor lane on those codes had no
  error in 256 bits (248.6 mV, 0.645 UI). A rerun of the transmit-pair deck
  with the near-end pads saved shows where it comes from: both lines start
  parked high (1.71 V), and the near-end low level settles from 0.240 to
  0.311, 0.338 and 0.345 V over the first periods, so the crossings at the
  stage's core move 18.6, 3.6 and 1.5 ps on the falling edge. The stage's
  timing does not drift; the line's levels do. The same deck with the
  one-ended drawing's extraction of 0af763c in place of the island's gave
  6.2 ps (design run), although the clean-clone CI run of 0af763c had kept
  all four edges; that difference is not traced.

  The chain already ran the transmit pair for four more periods when the
  far-end strobe moved in voltage from one period to the next. It now does
  the same when the launch edges of the short run lie more than 5 ps apart,
  and counts the window four periods later, so an edge is lost only when the
  strobe still loses it there. The spread of 5 ps is unchanged.

Four versions of the stage side by side
  Each column names its run: the first drawing (one mux for the whole array,
  txdj and stage bench design runs on the extraction of 19b600e, lanes from
  the review runs of DR43), the rearranged schematic with estimated wiring
  (clean-clone CI run of 19b600e), the one-ended drawing (clean-clone CI run
  of 0af763c) and the island drawing of 6bf1d81 (clean-clone CI run of
  df2f516). Two figures are given as ss_hot, ss_cold; a dash was not run.

  ==========================  ==============  ==============  ==============  ==============
  Figure                      First drawing   Schematic       One-ended       Island
  ==========================  ==============  ==============  ==============  ==============
  txdj dj_pct (% UI)          20.14, 24.42    5.13, 5.61      8.48, 8.46      7.77, 7.33
  Data lead, ss_cold (ps)     -12.2           173.2           138.9           126.9
  Flop clock to out, ss_cold  471.8           318.6           235.6           263.5
  Largest node, ss_cold (ps)  148.8           88.2            120.6           110.3
  Pad skew, ss_cold (ps)      +0.46           --              +3.90           +0.49
  Thinnest hold (ps)          27.7 ss_cold    70.8 ff_cold    15.9 ff_cold    135.2 ff_cold
  Stage bench (% UI)          21.34, 38.14    6.12, 6.74      7.63, 7.69      7.57, 7.50
  Lane eye tt (mV, UI)        358.5, 0.805    383.3, 0.768    308.6, 0.689    347.9, 0.793
  Lane eye ss_hot             285.9, 0.635    345.0, 0.840    278.1, 0.657    308.8, 0.673
  Lane eye ss_cold            chain stopped   277.9, 0.642    327.5, 0.831    321.8, 0.719
  Lane eye ff_cold            --              401.1, 0.833    374.0, 0.790    366.4, 0.772
  Lane bit errors             0, 0            0 each corner   0 each corner   0 each corner
  zcal farthest (ohm)         --              46.93           46.93           46.93
  Deemph at code 15 (dB)      --              8.00 to 8.42    8.00 to 8.42    8.00 to 8.42
  txout vdd power, tt (mW)    --              7.88            8.05            10.28
  Lane energy, tt (pJ/bit)    --              16.43           17.30           18.20
  ==========================  ==============  ==============  ==============  ==============

  The zcal row is the calibrated level farthest from 50 ohm over the four
  corners and both halves (the ff_cold pull-down each time); zcal runs at DC
  and the annotated wire loads do not move it. The thinnest hold of the
  one-ended drawing and the island comes from txdj design runs at ff_cold,
  since CI runs txdj at the slow corners only. Power is ``make power`` on the
  schematic, with estimated wiring for the first three and the annotation of
  6bf1d81 for the island; the strap bench's pattern run on the island's
  extraction gives 10.3 mW. The island drawing keeps the first drawing's
  problem of length in the bundle (142.4 um) and in each mux output (16 to
  26.5 fF), so its mux outputs stay over 100 ps and its jitter 1.7 to 2.6% UI
  above the schematic's.

Planted predriver fault stops the chain
  The planted predriver_width_typo (the last pull-up predriver's NMOS at a
  tenth of its width) must fail the model's eye width at the slow corners.
  On the island drawing its far-end data pulse peaks at 54.3 mV at ss_hot
  and 44.5 mV at ss_cold (clean-clone CI run of df2f516), under the 5% of
  VDD below which the chain's pulse measurement refuses the run. The model
  bench then gives no value, and signoff counts no row that went from pass
  to fail, so the fault was not caught. The chain now carries a weak pulse
  into the model as measured and refuses only a pulse that never rises.
  With the typo, the model bench then gives 0 mV and 0 UI at ss_hot and
  ss_cold (design runs with the code of 9cca968): the strobe, whose
  transmitters carry the same typo, loses 3 of 7 edges, and the data alone
  gives -3.97 mV at vref. The clean stage still gives 337.13 mV and
  0.807 UI at ss_cold. With the driver at the bond pad (clean-clone CI run
  of 00643fd) ss_cold still runs to 0 mV and 0 UI, but at ss_hot the
  far-end strobe loses 2 of 4 edges, keeps them all after the longer
  transmit-pair run, and the strobe delay table then stopped on "the bit
  weights miss code 63 by -84.0 ps". A miss above 25 ps now runs the line
  at every code, and with the typo the model bench at ss_hot gives pad to
  ckr 3471.7 to 4731.5 ps over the codes, an eye of 8.84 mV and 0 UI and a
  margin of -0.5 UI (design run of the strobe-code change on a patched
  copy). The clean-clone CI run of d08baba caught the fault.
