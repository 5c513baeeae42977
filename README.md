# jester-dq

jester-dq is the data-bit slice of a GDDR-style DRAM interface in SKY130, designed at transistor level. It carries one
single-ended DQ at 2 Gb/s NRZ over a 3-inch package-and-board channel, with a forwarded strobe and half-rate 1 GHz
clocking, from one 1.8 V supply. The transmitter is a triode, impedance-controlled voltage-mode driver of 48 units with
2-tap pre-emphasis, after "Power Analysis for High-Speed I/O Transmitters" (Hatamkhani and Yang, section II). The far
end is terminated with 50 ohm to ground by the receiving slice's own pull-down units, and the receiver is a pair of
StrongARM slicers on both edges of the forwarded strobe.

## Block diagram

```
 d[7:0] 250 MHz
    |
  ser8 --ev od evp odp--> txout --pad==== channel (3 in, 8 dB at 1 GHz) ====pad--+--> txout (ODT, 50 ohm)
    ^                      ^  ^                                                  |
  txclk <-- ck0..ck270     |  +-- vctlp vctln <-- zqdac                          +--> slicer r --+
    |                  tap, zcu, zcd                                             +--> slicer f --+--> demux --> rq[3:0], rck
    +-- cq cqb --> strobe txout x2 --pads==== strobe lines ====pads--> dqsamp --> dqsdly --ckr ckf--^
                                                                                  rxref: vref, vr0, vr1
```

## Results

Every figure below comes from a schematic simulation (no block is drawn yet); none comes from the model or an extracted
layout. The run that made it is named beside it; the rows from `signoff run` are those of the last whole CI run.

| Figure | Value | Specification | Run |
|---|---|---|---|
| PRBS7 bits compared, bit errors (tt) | 304, 0 | at least 254, zero | `signoff run signoff/dq.toml` in CI, lane bench (`make lane` runs the same) |
| Far-end eye height and width (tt, tap 4) | 344 mV, 0.76 UI | 80 mV and 0.5 UI at the slow corner | `signoff run signoff/dq.toml` in CI, lane bench |
| Energy, row figure / DQ only / strobe only (tt) | 14.2, 13.0, 19.2 pJ/bit | 28 pJ/bit (16 stretch) | `signoff run signoff/dq.toml` in CI, lane bench |
| De-emphasis at code 15, smallest step (worst of four corners) | 7.96 dB, 0.32 dB (ff_cold) | at least 6 dB, monotonic | `signoff run signoff/dq.toml` in CI, deemph bench |
| Slicer offset after trim, worst of 30 mismatch samples (tt) | 5.38 mV (samples range 1.62 to 5.38) | 12 mV | `signoff run signoff/dq.toml` in CI, slicer bench |
| Pull-up and pull-down V/I at three levels, swept codes (tt) | 48.5 to 51.9 ohm | 45 to 55 ohm after calibration | `make dr1` |
| Strobe delay line range and largest step (tt) | 2.20 UI, 20.3 ps | 1.6 UI at ff_cold, 30 ps at ss | `make dr5` |
| Channel loss at 1 GHz, pulse response against the IFFT of S21 | 7.97 dB, 0.22% | 8 dB | `channel/check.py` |

The impedance codes of the lane were found by a sweep at tt, not by calibration, and the other lane codes were chosen
by hand (benches/lane_codes.toml). Rows that are not met yet, and parts that are not built, are listed in
signoff/pending, which `make check` prints.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines and is the project's sign-off.
`signoff run signoff/dq.toml` runs every bench at the corners of the locked limits and compares each figure with the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make lane` | Runs the lane at the typical corner on transistors and prints its figures (about 40 CPU minutes) |
| `make check` | Builds the Python environment, regenerates the channel, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make dr1`, `make dr2`, `make dr5` | Design-review runs at one corner (`CORNER=ss_cold` and so on) |

`.ci/run` on a clean clone took 40, 41 and 45 minutes of wall time in three runs on 8 cores (the last: 43 minutes in
`signoff run`'s specification group), most of that the lane at tt on one ngspice thread (the other lane corners stop at once). That is
over the 30 minutes that CI aims at, and it stays on the pending list until the lane runs faster.

Both commands set up a fresh machine by themselves. The Python packages (numpy, scipy, matplotlib, pytest) are
installed into build/venv from PyPI. ngspice 45, the SKY130 PDK under `$PDK_ROOT` and `signoff` are expected on the
machine. `.ci/run` installs what it can from Debian and then calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks, one SPICE subcircuit each |
| slice/ | Transmitting slice, receiving slice and strobe path |
| channel/ | Channel fit, its generated netlist and its check |
| benches/ | Bench scripts and the measurement module |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests |
| doc/ | Design review, design notes and plots |
