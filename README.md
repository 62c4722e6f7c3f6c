# texring

texring is a library of Magic layout primitives for the IHP SG13G2 process, written in Tcl, and the first block built from it: `ringosc`, a temperature-compensated five-stage ring oscillator that gives a local 1 GHz clock to sensor and low-power radio chips running from -40 to 125 C.

The oscillator has three parts. An HBT reference of the Banba type mixes a PTAT and a CTAT current so that the ring's own rise of frequency with temperature is cancelled. Five current-starved inverters share one virtual rail fed by PMOS headers that mirror that reference. A slicer and an inverter chain turn the ring's swing into a rail-to-rail clock on CLK. Its specification is `signoff/texring.limits.toml`, a locked copy that the project never edits.

The library (`lib/texring`) draws matched devices for such blocks. Hand-drawn leaf cells hold one MOS unit each and the procedures tile them. The rppd and MIM units are painted by their procedures, and the npn13G2 unit is the kit's own cell, read from the kit's GDS at build time. Every primitive labels its ports on metal and returns its bounding box.

| Procedure | Draws |
|---|---|
| `texring::mirror` | an NMOS or PMOS current mirror, interdigitated, with dummies, the output gate optionally split from the reference |
| `texring::cascode` | an NMOS or PMOS current mirror with a cascode on every device, its cascode gate a diode stacked on the reference |
| `texring::pair` | an NMOS or PMOS differential pair in ABBA rows, common centroid, with dummies |
| `texring::npn_array` | the kit's npn13G2 units in a 1:N common centroid, 3 x 3 for 1:8, each diode connected |
| `texring::rstring` | rppd unit resistors in series strings with taps, interleaved when there are several, with a dummy unit at each row end |
| `texring::mim_array` | cap_cmim units in an array, devices spread about one centroid, with an optional ring of dummy units |
| `texring::guard` | a closed ptap ring in the substrate or ntap ring in an n-well around a box, contacted on Metal1 |
| `texring::strap`, `texring::via1`, `texring::port_box` | routing helpers |

`doc/library.rst` describes the procedures and the cells built so far, `doc/iref.rst` the reference on schematic, `doc/slicer.rst` the slicer and its comparison, `doc/ringosc.rst` the whole oscillator on schematic with its osc, restart, powerup, drift and push benches, and `doc/design_review.rst` lists the design review's findings with the run or pending row that covers each.

## Commands

On a fresh machine of the project's image, these two commands do all the set-up and run everything:

    make        # build every layout and schematic from source, then run the sign-off
    make test   # the project's own tests, then the sign-off

`make` writes the layouts to `build/gds/` with Magic and rewrites the schematics in `cells/` from `design/ringosc/params.tcl`. `bash .ci/run` is what CI runs. It checks the tools, runs `make test` with an empty HOME, prints `signoff/pending` and ends with the count of the own tests.

`make figures` compares the figures of the primitives on their extracted netlists with hand calculations, as `doc/library.rst` describes, and `make test` runs it too.

`make size` runs the sizing script's characterisation decks and the script, which writes `build/sizing/params.tcl` and prints its predictions, and `make ring-push` checks the pushing of the stand-in ring at the sizes of `design/ringosc/params.tcl`. `doc/sizing.rst` describes both, and `make test` runs them too.

`make branch-supply` and `make branch-headroom` run the BIAS_P branch alone against an ideal DIODE current over the supply and at its headroom, and `make branch-noise` compares the header current noise with and without the reference's filter against the sizing script's prediction. `doc/branch.rst` and `doc/sizing.rst` describe them, and `make test` runs them too.

`make iref-law`, `make iref-start`, `make iref-settle` and `make iref-fault` run the reference's benches on the schematics. They compare its header current over temperature with the sizing script's law, measure its start-up and its settling from EN at every point of the current row and at the crossings, and try the HBT 1:1 fault. `make iref-loop` measures the reference loop at four points. `make iref-preset` is a study with ideal switches that hold the reference's nodes at their DC values after EN, and stays outside `make test`. `doc/iref.rst` describes them all. A point outside its limit is printed as a `miss:` row and does not stop `make test`.

`make window-settle` runs the whole block from EN for 400 ns at every point of the current row and at TT and prints the osc window's frequency, duty and current beside the settled block's. It takes about 70 CPU minutes and stays outside `make test`, which runs two of its points as `make window-settle-two`. `doc/ringosc.rst` describes it.

`make slicer-compare` runs the two slicer candidates in the chain of reference, headers and ring5 and prints their comparison, and `make test-slicer` tests its checker. `doc/slicer.rst` describes the kept slicer and the comparison. The comparison takes about 8 minutes on two jobs and stays outside `make test`, and `make test` runs `test-slicer`.

`make chain-push` runs the reference, headers and ring5 at the push points beside the same headers and ring on an ideal BIAS_P current, and prints the reference's share of the pushing and the filter's error at both supplies. `doc/chain.rst` describes it, and `make test` runs it and `make test-chain`.

`make chain-sigma` runs the same chain at tt, 27 C, 1.2 V under the mismatch seeds 1 to 20, with the mismatch of one group of devices at a time, and prints each group's mean frequency, sigma and share of the variance. `doc/chain_sigma.rst` describes it. It takes about 140 CPU minutes, 70 minutes on two jobs, and stays outside `make test`, and `make test` runs `make test-chain-sigma`, the tests of its table.

`make chain-drift` runs the same chain at every point of the drift row and prints each point's drift against 27 C. `doc/chain_drift.rst` describes it. It takes about 10 CPU minutes and stays outside `make test`, as do the HBT 1:1 fault on the chain (`make chain-drift-fault`, about 2 CPU minutes) and the long start check (`make chain-drift-long`, about 70 minutes on two cores). `make test` runs `make test-chain-drift`, the tests of its checker.

## Sign-off

The project's sign-off is the `signoff` command of the machine image, run as `signoff run signoff/texring.toml`. The project writes none of the checks that it makes (DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, and the benches at the corners of the specification). Only a run whose last line is `SIGNOFF PASS` is signed off. While the block is being built the run ends in `SIGNOFF OPEN`, and every item that is still open stands in `signoff/pending` with its reason.

## Tools

| Tool | Used for | Comes with |
|---|---|---|
| Magic | leaf cells, layout generation, GDS | machine image |
| netgen | LVS, called by signoff | machine image |
| KLayout | DRC with the kit's deck, called by signoff, the EXTBlock step of the GDS (`lib/texring/extblock.py`) and the guard ring check (`checks/guard_ring.py`), both run with `$PYTHON_EXE` | machine image |
| ngspice | benches | machine image |
| OpenVAF | the Verilog-A model, later | machine image |
| tclsh with tcllib | schematic writer and tests | machine image |
| signoff | the sign-off | machine image |
| IHP SG13G2 kit | technology, models, DRC deck | machine image, under `$PDK_ROOT` |

No Debian or Python package is installed by the project so far. `.ci/run` fails and names the tool when one of these is missing.

## Layout of the repository

| Path | Holds |
|---|---|
| `lib/texring/` | the Tcl package and its leaf cells |
| `design/ringosc/` | the parameter file, the sizing script that writes it, the layout script and the schematic writer |
| `cells/` | SPICE schematics, written by `design/ringosc/schematics.tcl` and committed |
| `checks/` | the project's own checks, the guard ring check (`make check-guard`), the stand-in ring's pushing (`make ring-push`) and the BIAS_P branch (`make branch-supply`, `branch-headroom`, `branch-noise`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | ngspice decks, those of the primitives' figures in `benches/primitives/`, of the sizing in `benches/sizing/`, of the BIAS_P branch in `benches/branch/` and of the reference in `benches/iref/` |
| `tests/` | the own tests, with their inputs in `tests/cases/` |
| `doc/` | documents |
