# Made-up sizes for the tests of benches/primitives/figures.py
set unit(nmos) {w 4.0 l 1.0 fingers 2}
set unit(rppd) {w 2.0 l 10.0}
set core_nmirror(reference) 2
set core_nmirror(output) 8
set core_nmirror(rows) 1
set iref_pair(units) 2
set iref_npn(ratio) 24
set iref_cc(w) 20.0
set iref_cc(l) 10.0
set iref_cc(units) 2
set iref_r1(units) 5
set iref_r2(units) 20
