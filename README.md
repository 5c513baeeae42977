# jester-dq

jester-dq is the data-bit slice of a GDDR-style DRAM interface in SKY130, designed at transistor level. It carries one
single-ended DQ at 2 Gb/s NRZ over a 3-inch package-and-board channel, with a forwarded strobe and half-rate 1 GHz
clocking, from one 1.8 V supply. The transmitter is a triode, impedance-controlled voltage-mode driver of 48 units with
2-tap pre-emphasis, after "Power Analysis for High-Speed I/O Transmitters" (Hatamkhani and Yang, section II). The far
end is terminated with 50 ohm to ground by the receiving slice's own pull-down units, and the receiver is a pair of
StrongARM slicers on both edges of the forwarded strobe. The logic of the 16-DQ byte lane calibrates the impedance
against a replica, trims the slicers and trains the threshold, the strobe delay and the pre-emphasis on a real-number
model, and the transistor lane then runs on the codes that it found.

## Block diagram

```
 word[15:0] 125 MHz
     |
  jdq_ctrl: tx_ser --d[7:0] 250 MHz--> ser8 --ev od evp odp--> txout --pad==== channel (3 in, 8 dB at 1 GHz) ====pad--+--> txout (ODT)
     ^  calibration, trim, training      ^                     ^  ^                                                  |
     |  registers, PRBS7/15/31          txclk (reset retimer)  |  +-- vctlp vctln <-- zqdac <-- zpu zpd            +--> slicer r --+
     |                                   ^ ck0..ck270          tap, zcu, zcd                                          +--> slicer f --+--> demux --> rq[3:0], rck
     |  zsel zck --> zqrep (replica, comparator, rzq) --> zcmp                                                        rxref: vref, vr0, vr1
     +-- rx_deser <-- rq, rck                      strobe txout x2 --pads==== strobe lines ====pads--> dqsamp --> dqsdly --ckr ckf--^
```

## Results

The output stage txout is drawn (doc/txout_layout.png) as two rows of 24 units folded about a central logic island
that holds the clock gate, the four retimers and every branch's mux and predriver, with met5 straps over the units and
the pins at the centre line. DRC is clean, LVS matches, and every bench of signoff/dq.toml simulates its extraction. ser8 launches all four half-rate streams on the rising edge of ck, and txout
retimes them in latches and flops whose inputs are clocked inverters, gates its clock while oe is low, and gives each
branch its own clocked 2:1 mux, with coarse codes of 4 bits for the pull-up and 5 bits for the pull-down on low-Vt
fingers. In the View column, "extracted txout" means that txout is its extraction and every other block its
schematic. The wire loads of cells/txout.spice are annotated from that extraction. Figures of the schematic stage with
estimated wiring, of the first drawing, which had one mux for the whole array, and of the one-ended drawing that had
the clock gate at one end of a logic spine are in doc/design_notes.rst. The model figures are from the real-number model with parameters from the
transistor block runs at the same corner. The run that made each figure is named beside it, and the lane and model
rows run on codes that the logic found on the model in loopback.

| Figure | Value | View | Specification | Run |
|---|---|---|---|---|
| PRBS7 bits compared, bit errors, codes trained on the model | 256, 0 at tt, ss_hot, ss_cold and ff_cold | extracted txout | at least 254, zero, every corner | lane bench (`make lane CORNER=...`), clean-clone CI of 00643fd |
| Far-end eye height and width on trained codes | tt 348.5 mV, 0.763 UI; ss_hot 306.8 mV, 0.695 UI; ss_cold 320.9 mV, 0.740 UI; ff_cold 367.8 mV, 0.791 UI, tap 8 at every corner (347.9, 308.8, 321.8 and 366.4 mV behind the pad's series resistor in the CI run of df2f516) | extracted txout | 80 mV and 0.5 UI at ss_hot and ss_cold | same lane runs |
| Model eye height against the lane | tt 3.66%, ss_hot 5.68%, ss_cold 4.97%, ff_cold 4.35% | model and extracted txout | 20% | same lane runs |
| Sampling instant, lane against model | tt 0.003 UI, ss_hot 0.035 UI, ss_cold 0.037 UI, ff_cold 0.018 UI | model and extracted txout | 0.05 UI (own row) | same lane runs |
| Energy, row figure / DQ only / strobe only (tt) | 18.60, 17.01, 25.57 pJ/bit (18.20, 16.62, 25.35 behind the pad's series resistor in the CI run of df2f516) | extracted txout | 28 pJ/bit (16 stretch, not met) | lane at tt, clean-clone CI of 00643fd |
| Model far-end eye and timing margin at 1e-12, trained in loopback | tt 361.3 mV, 0.877 UI, 0.386 UI; ss_hot 324.2 mV, 0.811 UI, 0.333 UI; ss_cold 336.9 mV, 0.792 UI, 0.294 UI; ff_cold 383.8 mV, 0.900 UI, 0.373 UI | model (block runs on extracted txout) | 80 mV, 0.5 UI at ss_hot and ss_cold (own rows); 0.2 UI margin (stretch) | model bench (`make model CORNER=...`), clean-clone CI of 00643fd |
| Pull-up and pull-down V/I at the bond pad after calibration, farthest of three levels from 50 ohm | tt 48.47, 47.93; ss_hot 49.36, 48.60; ss_cold 48.45, 48.17; ff_cold 47.26, 46.93 ohm; 46.63 to 51.45 ohm at nine crossings of 1.71 and 1.89 V with -40 and 125 C (typical, slow with high and fast with low passives), every level at least 1.63 ohm inside the window | extracted txout | 45 to 55 ohm | zcal bench (`make zcal CORNER=...`), clean-clone CI of 00643fd; crossings in design runs on 00643fd, listed in the design notes |
| Codes found by calibration (zcu/zpu, zcd/zpd) | tt 4/39, 7/46; ss_hot 13/42, 30/45; ss_cold 9/39, 8/51; ff_cold 1/30, 1/41; ss 1.71 V -40 C low passives 5/46, 4/38; ff 1.71 V 125 C low passives 3/38, 9/47 (zcu of 0 to 15, zcd of 0 to 31) | schematic | a spare coarse code at each end, fine code 8 to 55 | `make dr1 CORNER=...`, design runs before the stage was extracted; the four locked corners give the same codes in the clean-clone CI of 0af763c |
| Fine range in coarse steps, smallest over every coarse code | 1.64 (ff_cold pull-down, code 0); 1.82 to 2.41 at the other corners and halves | schematic | at least 1.5 | `make dr1 CORNER=...`, design runs |
| Pull-down V/I spread over its three levels after calibration | ff_cold 4.49, ss 1.71 V -40 C low passives 5.87 ohm | schematic | at most 7 ohm | `make dr1 CORNER=...`, design runs |
| Replica control line at the comparator's clock, 1.28 us after a fine step of 16 or a coarse bit | within 0.41 mV at ss_hot and ss_cold, against half a fine step of 3.39 mV | schematic | half a fine step | `make dr36 CORNER=...`, design runs |
| Transmitter jitter at the near-end pad, tap 0 | ss_hot 6.86% UI, ss_cold 7.05% UI (7.77 and 7.33 behind the pad's series resistor in the CI run of df2f516) | extracted txout | 11% UI at the slow corner | txdj bench (`make txdj CORNER=...`), clean-clone CI of 00643fd |
| Even and odd bit, pad rise against fall crossing offset | ss_hot 496.3 and 503.7 ps, -1.16 ps; ss_cold 498.8 and 501.2 ps, +3.08 ps | extracted txout | duty error 1%, 5 ps (budget) | same txdj runs |
| Data lead over the mux clock, flop clock to output | ss_hot 155.0, 269.6 ps; ss_cold 126.9, 263.5 ps | extracted txout | at least 100, at most 400 ps (plan) | same txdj runs |
| Largest predriver, mux and retimer time constant | ss_hot 109.9 ps, ss_cold 110.3 ps (the 8-unit branch's d; listed as dr3_nodes) | extracted txout | 100 ps (plan) | same txdj runs |
| Retimer setup and hold at the closing ck_g edge, worst of the four, at each retimer's own clocked input | ss_hot 579.5 and 276.5 ps, ss_cold 543.3 and 272.0 ps; 192.3 ps of hold at tt and 135.2 ps at ff_cold | extracted txout | hold at least 50 ps (design margin) | same txdj runs, and `make txdj CORNER=tt` and `CORNER=ff_cold`, design runs on 6bf1d81 |
| Stage jitter at the pad, tap 0, txout alone | ss_hot 9.28% UI, ss_cold 7.28% UI, pad skew -7.22 and +6.02 ps (7.57 and 7.50% UI behind the pad's series resistor in the CI run of df2f516) | extracted layout (controls from bench sources behind the zqdac's output resistance, pad and channel as bench parts) | 11% UI | stage bench (`make stage CORNER=...`), signoff/txout.toml in the clean-clone CI of 00643fd |
| Drawn stage: DRC, LVS, area, wiring | no violation; 371 merged devices and 31 ports match; 249.4 by 130.9 um (32,636 um2); 6,493 fF | extracted layout | clean, matched | signoff/txout.toml, clean-clone CI of df2f516 (SIGNOFF PASS) |
| Straps: series resistance to the pins, calibrated impedance shift, clock gate's supply drop | pad 0.315, vddq 0.301, vss 0.241 ohm; pull-up 0.723 (tt) and 0.773 ohm (ss_cold), pull-down 0.579 and 0.580 ohm; 19.5 mV at 5.71 mA (tt), 17.7 mV at 5.19 mA (ss_cold) | layout script's estimate in series with extracted txout | 1 ohm, 20 mV (design review) | `make layout`, `make straps CORNER=...`, design runs on 6bf1d81 |
| Coupling into ck_g and ckb_g, mux output wiring | at most 0.89 fF from any stream; 20.8 fF between the two clocks inside the cells; d 16.0 to 26.5 fF (listed as txout_drawing) | extracted layout | under 5 fF aimed at | `layout/coupling.py` in `make layout`, clean-clone CI of df2f516 |
| De-emphasis at code 15, smallest step, at the bond pad | tt 8.28, 0.347; ss_hot 8.43, 0.361; ss_cold 8.25, 0.344; ff_cold 8.03, 0.329 dB | extracted txout | at least 6 dB, monotonic | deemph bench (`make deemph CORNER=...`), clean-clone CI of 00643fd |
| Launch level at the bond pad into 50 ohm, tap 0 | tt 50.81%, ss_hot 50.33%, ss_cold 50.82%, ff_cold 51.51% of VDD | extracted txout | 47.62 to 52.63% of VDD (own row) | same deemph runs |
| txout supply power from vdd, pattern run at tap 8 | tt 10.28 mW on the schematic annotated from the extraction, split by group in the design notes (8.05 on the one-ended drawing's estimates); 10.3 mW (5.71 mA) on the extraction in the strap bench's pattern run; listed as txout_power | annotated schematic; extracted txout | 5.0 mW (budget), 7 mW aimed at | `make power` and `make straps`, design runs |
| Slicer offset after the slicer bench's own trim search, vr settled at each step, worst of 30 mismatch samples (tt) | 5.38 mV | schematic | 12 mV | slicer bench, clean-clone CI of df2f516 |
| Logic bench failures, unknown outputs after reset | 0, 0 | model | 0, 0 | logic bench (`make logic`), clean-clone CI of df2f516 |
| Logic flow, routed: setup and hold slack at slow and fast, routing and antenna violations, cells, area | +0.0957 and +0.4841 ns setup, +0.3865 and +0.1033 ns hold at ss 1.60 V 100 C and ff 1.95 V -40 C, 5% derate; 0 and 0; 27,193 cells, 297,478 um2; pin access and detailed routing three times | logic flow, routed, read back with its extraction | no negative slack and no violation, routed | flow bench, clean-clone CI of df2f516 (2,293 s wall and 5,884 CPU s on 8 threads beside the lanes), timed by `flow/report.tcl` |
| Strobe delay line range and largest step (tt) | 2.20 UI, 20.3 ps | schematic | 2.25 UI and 30 ps in the plan | `make dr5` |
| Channel loss at 1 GHz, pulse response against the IFFT of S21 | 7.97 dB, 0.22% | channel model | 8 dB | `channel/check.py` |

The PRBS figures are bit counts of one simulated run each, so they show no error in that many bits and prove no low
error rate. The model's timing margin is an estimate at 1e-12 from a bathtub with 2 ps rms of random jitter and 1 mV
rms of slicer noise, which are assumptions and not simulated, and the per-slicer offset spread of the model (7.9 mV
sigma) is assumed too. Rows that are not met yet, and parts that are not built, are listed in signoff/pending, which
`make check` prints.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is the project's sign-off.
`signoff run signoff/dq.toml` runs every bench at the corners of the locked limits and compares each figure with the
specification, then plants each fault of the configuration in a copy of the project and checks that its row fails.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

The configuration holds four rows of the project's own: the lane's sampling instant against its eye centre must lie
within 0.05 UI of the model's at every corner (sampling_agreement), the model's far-end eye must be at least 80 mV and
0.5 UI at ss_hot and ss_cold (model_eye_height, model_eye_width), and the steady one with tap 0 at the bond pad into 50 ohm
must lie within 47.62 to 52.63% of VDD at every corner (launch_level). The launch level's
bounds follow from the impedance rows, 45 to 55 ohm at the bond pad into 50 ohm.

## Logic

The logic of the byte lane is `jdq_ctrl` in `rtl/`. It runs on the core clock, which is ck250 divided by two, and takes
ck250 itself for the transmit serialiser and each DQ's rck for its receive deserialiser. Every flop has an asynchronous
reset. On clk and ck250 it is released in step with the flop's own clock. The rck registers leave reset with the core
reset, while a release synchronised on rck holds the first two slots of the receive ring, so that their inputs keep
their reset values until the ring starts. Training runs all sixteen DQs at once on PRBS7, with one PRBS7
checker for each DQ.

| Port | Dir | Use |
|---|---|---|
| `clk` | in | core clock, 125 MHz |
| `ck250` | in | word clock of the serialisers |
| `rst_n` | in | reset, low active |
| `reg_addr[4:0]` | in | register address |
| `reg_wdata[15:0]` | in | write data, taken with `reg_we` |
| `reg_we`, `reg_re` | in | write and read strobes |
| `reg_rdata[15:0]` | out | read data, one clock after `reg_re` |
| `tx_word[NDQ*16-1:0]` | in | user words, bit 0 sent first |
| `rx_word[NDQ*16-1:0]` | out | received words, bit 0 received first |
| `rx_valid[NDQ-1:0]` | out | `rx_word` is valid |
| analog controls | out | `zcu`, `zcd`, `zpu`, `zpd` to the byte lane's DAC and drivers, `zq_zcu`, `zq_zcd`, `zq_zpu`, `zq_zpd` to the replica's own DAC and zqrep, `zsel`, `zck`, and per DQ `tap`, `vsel`, `trim0`, `trim1`, `dly`, `cal`, `oe`, `odt`, `d`, `rrst` |
| analog returns | in | `zcmp`, and per DQ `rq[3:0]`, `rck` |

You start each loop with a bit of `CONTROL` and poll `STATUS` until the busy bit falls. Run impedance calibration
first, then set `oe` and `odt` in `MODE`, run the offset trim and then training.

The output stage gates its clock off while `oe` is low, and its retimers refill from the serialiser only after `oe`
rises, so the first bits on the pad after `oe` rises are not the data. You must set `oe` in `MODE` at least one core
word (16 UI) before the first word that has to reach the pad, and relock the PRBS checkers after the write. Training
and word alignment raise `oe` themselves, well ahead of the words they check.

Impedance calibration runs on the replica's own DAC and zqrep, so the byte lane's drivers keep their codes until it
completes. It steps the coarse code up at fine code 52, near the top of the fine range, until the replica is the
stronger or the top coarse code is reached, then finds the fine code by successive approximation. A fine result outside
8 to 55 moves the coarse code by one and searches again, at most three times, and a result still at a rail then times
out. Every decision waits 160 core cycles (1.28 us) after a code change, about five time constants of the replica's
control lines. The pull-up is calibrated against rzq with `zsel` low. rzq is a 600 ohm resistor from the rzq pin to ground. The
pull-down against the calibrated pull-up with `zsel` high. zqrep nulls two pull-up units against rzq at VDD/3, and four
pull-down units under two pull-up units 1.2% below VDD/3, which centres each half's V/I on 50 ohm over its three pad
levels rather than at VDD/2. Every driver and termination joins its bond pad ahead of the pad cell's series resistor,
which feeds only the receivers, so the calibrated V/I is the one that the line sees. The results go to `zcu`, `zpu`, `zcd` and `zpd` at the end. The byte lane's control lines
carry every txctl's hold capacitors and settle with a time constant of about 28 us, so you must wait 160 us after
calibration ends before you train. The logic does not yet wait for them itself.
The offset trim asserts `cal` with ODT on and finds `trim0`
and `trim1` of every DQ by successive approximation on the outputs of slicer r and slicer f, read through rq.
Each trial code is decided 16 core cycles after it is set, before vr has fully settled, and the trim's result with that wait has not been measured on transistors.

Training measures a setting by seeding the checkers from one word and then checking eight words (one PRBS7 period) on
every DQ. It sweeps `dly` at taps 0, 4 and 8 and keeps the tap with the widest window, then sweeps `vsel` at the middle
of that window. With the trims it counts the steps that still pass above the top `vsel` tap of the window and below its
bottom tap, takes the tap nearest the centre and moves both trims of the DQ to the centre, so the threshold lies within a
trim step or two of the eye's. A last sweep over every `dly` code at that threshold sets the strobe delay to the middle
of its window. `dly` moves one code every two core clocks (16 strobe cycles), because a longer jump can swallow a strobe
pulse and slip the demux. Word alignment comes last, once `dly` is final.

A write is refused, and the `refused` bit of `STATUS` set, when the address holds no writable register, when the value
has a bit set above its field, when `MODE` asks for polynomial 3 or sets bit 2, when `DQSEL` names a DQ beyond the
lane, or when a code or start bit is written while a loop runs. A refused write changes nothing else.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONTROL | W | [0] start impedance calibration, [1] start offset trim, [2] start training, [3] start word alignment alone, [4] relock the PRBS checkers and clear their errors (held for 16 core cycles, longer than the loop back to the checkers), [5] pulse `rrst`. One start bit at a time. |
| 0x01 | MODE | R/W | [1:0] polynomial (0 PRBS7, 1 PRBS15, 2 PRBS31), [3] send `tx_word` instead of the PRBS, [4] `oe`, [5] `odt` outside training. Reset 0. |
| 0x02 | STATUS | R/W | [1:0] calibration, [3:2] trim, [5:4] training, [7:6] alignment, each 0 not run, 1 done, 2 timed out with safe codes. [8] busy, [9] refused write. Write 0x0200 to clear [9]. |
| 0x03 | ZUP | R/W | [9:6] `zcu`, [5:0] `zpu`. Reset 5 and 32. |
| 0x04 | ZDOWN | R/W | [10:6] `zcd`, [5:0] `zpd`. Reset 8 and 32. |
| 0x05 | DQSEL | R/W | [3:0] DQ of the per-DQ registers and of `ERRCOUNT`. |
| 0x06 | TAP | R/W | [3:0] `tap`. Reset 0. |
| 0x07 | VSEL | R/W | [4:0] `vsel`, also the starting code of training. Reset 20. |
| 0x08 | TRIM0 | R/W | [4:0] `trim0`. Reset 16. After training, the offset trim's code moved by the trained vref step. |
| 0x09 | TRIM1 | R/W | [4:0] `trim1`. Reset 16. After training, the offset trim's code moved by the trained vref step. |
| 0x0a | DLY | R/W | [5:0] written as the target of `dly`, read as the code applied now. |
| 0x0b | ERRORS | R | One bit a DQ, set by an error word on its PRBS7 checker since the last relock. |
| 0x0c | ERRCOUNT | R | Error words of the selected DQ against the selected polynomial since the last relock, held at 0xffff. |

A time-out leaves safe codes. Calibration leaves `zcu` = 5, `zcd` = 8 and `zpu` = `zpd` = 32, the offset trim leaves code
16 on a DQ whose search ended at either end, and training leaves tap 0 and `dly` 32 on a DQ without a window (`vsel`
20 when the `vsel` sweep found none).

The logic goes through the kit's OpenROAD flow on sky130hd by `make flow` (`flow/jdq_flow.py`), with the slow and fast
Liberty views and a 5% derate. Its I/O constraints are measured on the transistor blocks at those corners in the same
run: ser8 captures `d` on the rising edge of `ck250`, and `rq` changes after the rising edge of `rck` and is taken on its
falling edge. tx_ser takes each word from `clk` on the rising `ck250` that coincides with the next core clock edge (a
two-period multicycle path) and launches `d` on the rising `ck250`; rx_deser's `rck` side holds no more than a 2:1 select
in front of each register, and the slip offset and word alignment run on `clk`. Routed, the logic has no negative slack
and no violation (figures above). Global routing leaves half of met1 and 40% of met2 to the detailed router
(`flow/fastroute.tcl`) and placement pads each cell, so detailed routing converges in a few passes. Antenna diodes
go in after global routing wherever a global route comes within 10% of the limit (`flow/antennas.tcl`, in place of the
stock repair, whose jumpers the detailed router did not keep), so the repair after detailed routing runs once at most
and the route step runs pin access and detailed routing twice at most, five times before. The flow is the first bench
of signoff/dq.toml and runs beside the lanes on every core of the machine; `NUM_CORES` sets fewer. It prints each
stock step's wall and CPU time, read from the stock logs, and fails when a log is missing or holds no time. `make
flow` on 56e75d3 at 8 and at 4 threads, side by side, gave the same figures; 8 threads took 1,295 s and 4,196 CPU s
with the window runs, of which the route step took 478 s and 2,239 CPU s (design runs, figures in the design notes).

## Model

`model/jdq_byte_model.sv` is the real-number model of the byte lane (16 DQs and the strobe), run in Icarus with
`iverilog -g2012`. It reads the pulse responses and block figures of one corner from a parameter file
(`+params=PATH`), sums the pulses over each DQ's bit history at the instant set by the strobe path and dly, and decides
each bit against vref, trim, offset and noise. `report_eye(dq)` prints the far-end eye, the sampling offset and the
timing margin at 1e-12. `benches/chain.py` writes the parameter file from transistor block runs at the corner
(`build/venv/bin/python benches/chain.py params CORNER` regenerates the committed files in tests/cases/, which the
logic bench uses; they were last made on txout's extraction of commit c7a02e1). The delay sweep of the strobe path
finds which dly codes pass the strobe, and the file flags each code in `dly_pass`. A code that loses the strobe gives
the slicers no data in the model, so training finds its window among the codes that pass, and the lane bench runs on a
lost strobe all the same and counts its errors. The supply and temperature ramps of the strobe path (`+vdd_ramp`, `+temp_ramp`) are not modelled
yet and stop the model. tests/cases/model_synthetic.params is a hand-chosen typical-corner input for the tests,
written by model/synthetic.py, not a simulation result.

## Commands

| Command | What it does |
|---|---|
| `make lane` | Runs the chain and the transistor lane at the typical corner and prints the codes and the lane's figures (`CORNER=ss_cold` and so on for another corner) |
| `make check` | Builds the Python environment, regenerates the channel, runs the unit tests, runs `signoff run` on every configuration in signoff/ side by side (each into its own log under build/check, printed when both end, both verdicts counted) and prints signoff/pending |
| `make model`, `make zcal`, `make txdj`, `make deemph`, `make slicer`, `make logic` | One bench of the configuration at one corner, through `signoff sim` |
| `make params` | Regenerates the model parameter files of the four corners in tests/cases/ |
| `make layout` | Draws the output stage into build/layout/txout.gds with its straps, prints each branch's farthest unit, the bundle's length and each strap's series resistance (written to build/layout/straps.txt), writes its circuit less the annotated wire loads for LVS, extracts it with `signoff extract`, merges its parallel devices into build/layout/txout.spice, which every bench of signoff/dq.toml and the stage bench of signoff/txout.toml simulate, and lists from the extraction the coupling into ck_g and ckb_g by net pair and each branch's mux output wiring (`layout/coupling.py`) |
| `make straps` | The calibrated pull-up and pull-down V/I with the straps' series resistance around the extracted stage, and the clock gate's supply drop at the stage's vdd current from the tap-8 pattern run, at one corner (`CORNER=ss_cold`) |
| `make stage` | The stage's jitter bench, txout alone, at one corner (`CORNER=ss_hot`) |
| `make stage-sources` | Measures ser8 and txclk driving the extracted txout at ss_hot, ss_cold and ff_cold and prints the source table of the stage bench, with each stream's own ramps and rising and falling launch (saved in tests/cases/stage_sources.txt) |
| `make zcodes` | Runs calibration on the model at the four locked corners and writes benches/zcodes.toml, the codes of txdj, deemph and the trim bench (output saved in tests/cases/zcodes.txt) |
| `make doc/txout_layout.png` | Redraws the layout picture with `layout/plot.py` |
| `make logic-synth` | Synthesises the logic with Yosys and prints its cell count |
| `make flow` | The logic flow: measures the I/O windows on ser8 and demux at the flow's corners, writes the SDC, takes the logic through the kit's OpenROAD flow to detailed routing (`FLOW_THROUGH=global_route` stops after global routing) and prints the slack, violations, cells, area, its CPU time, each stock step's wall and CPU time and the route step's rounds; `NUM_CORES` sets the threads (every core when unset) |
| `make power` | txout's supply power at one corner from the 2 Gb/s pattern run at tap 8, split by group (clock gate, clock lines, retimers, muxes, predriver fronts, last stages, switch gate lines), then again with oe low and ck running; it runs on txout's schematic with its estimated wiring, because the flat extraction has no groups to meter |
| `make lane-effort` | The lane alone on given codes (`CODES=zcu=4,...`), with its CPU time, time points and Newton iterations |
| `make dr1`, `make dr36`, `make dr2`, `make dr5`, `make dr13` | Design-review runs at one corner (`CORNER=ss_cold`, or a crossed corner such as `CORNER=ss:1.71:-40:low:low`) |

`.ci/run` on a clean clone of commit d08baba took 123 minutes of wall time on 8 cores and exited 0:

| Group | Wall time |
|---|---|
| Set-up, layout and unit tests (862 passed) | 11 minutes |
| signoff/dq.toml, specification group (23 of 23 items met) | 88 minutes |
| signoff/dq.toml, faults (3 of 4 caught) | 23 minutes |
| signoff/txout.toml, beside dq (SIGNOFF PASS: DRC, LVS, stage_dj and the layout fault) | 11 minutes |

Every specification row of dq was met with txout's island extraction in every bench, with the same figures as the run of
cc8ff10 (87 minutes), and dq ended in SIGNOFF OPEN, not signed off, on one planted fault that it did not catch: the
pad's turned series resistor no longer carries the driver's current, so it does not move the launch level. It is listed
in signoff/pending. The report calls each row "met on the schematic", although the run folders' netlists hold txout's
extraction, and its notes name the other eleven blocks as simulated from their schematics. The lanes took 2,058 to
2,616 CPU s and the block runs 811 to 1,449 CPU s a corner with the flow's 8 threads beside them, for the same time
points and Newton iterations as in the run of cc8ff10 (1,405 to 1,989 and 455 to 823 CPU s), so the machine ran about
a third slower. CI is over the 30 minutes that it aims at, and at 1.6 times on a slower machine it would take about 139
to 197 minutes against the 90 allowed (pending item ci_time).

Both commands set up a fresh machine by themselves. The Python packages (numpy, scipy, matplotlib, pytest, klayout) are
installed into build/venv from PyPI. ngspice 45, Icarus Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT`, `signoff` and, for `make flow`, OpenROAD with its flow scripts under `$FLOW_HOME`
are expected on the machine. `.ci/run` installs what it can from Debian and then calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks, one SPICE subcircuit each |
| slice/ | Transmitting slice, receiving slice and strobe path |
| channel/ | Channel fit, its generated netlist and its check |
| layout/ | Layout script of the output stage and its straps, the merge of its extraction, the coupling report and the picture |
| rtl/ | Logic of the byte lane |
| tb/ | Logic bench, reset test and the training top of the chain |
| model/ | Real-number model |
| benches/ | Bench scripts, the chain and its block runs, and the measurement modules |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, parameter files and planted faults |
| doc/ | Design review, design notes and plots |
