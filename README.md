# YARDS

YARDS is a Tcl 8.6 package for library QA of sky130_fd_sc_hd. It extracts each cell from its layout with Magic, compares the extraction with the kit's CDL in Netgen, characterises the extracted netlist in ngspice 45 with the kit's own models and mismatch statistics, and writes Liberty with LVF sigma tables that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs. The kit's shipped Liberty supplies only the header conventions, pin functions and table indexes.

```tcl
lappend auto_path lib
package require yards
yards::load_kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt_025C_1v80
yards::extract -cells {o311a_1 mux2i_2 fa_1 ebufn_4 nor4b_1 buf_8} -with magic
yards::characterize -mc 100 -seed 11 -out build/lib
yards::write_lvf -corner tt_025C_1v80
yards::compare_shipped -report build/qa/shipped.txt
yards::defect_screen -cell mux2i_2 -open Y -ohms {1k 3k 10k 30k} -vdd sweep
yards::report_findings build/qa/findings.txt
```

## First steps

Every default path, such as the build folder (`build/`) with its netlists, records, libraries and reports, and the pending list, is taken from the project's root whatever the current folder, and so is the commit that reports name. A path given as an option is used as given, so a relative one counts from the current folder. `flows/study.tcl` calls `make` and `signoff` and runs from the root only. tclsh finds the package through `lappend auto_path lib` as above, or with `TCLLIBPATH=$PWD/lib` in the environment. The kit is looked up under `$PDK_ROOT`, the folder that holds `sky130A` (`/opt/pdk` when the variable is unset). Every command answers `-help` with one line per option: the form of its values, its meaning and its default, for example `yards::characterize -help`.

`write_lvf` writes one file per cell under `build/lib/CORNER/`, and `make lib` merges them with the header into the library that OpenSTA, Yosys and the sign-off read, `build/lib/yards_sky130_fd_sc_hd__tt_025C_1v80.lib`. `make qa` copies the library of every mission cell to `liberty/release/` with its report in `reports/release_tt_025C_1v80.txt`. The CI sample is named `yards_ci_sky130_fd_sc_hd__tt_025C_1v80` and the release library `yards_sky130_fd_sc_hd__tt_025C_1v80`, so OpenSTA can read both in one session.

| command | state |
| --- | --- |
| `yards::load_kit` | built |
| `yards::extract` | built (Magic and Netgen) |
| `yards::characterize` | built (nominal tables, Monte Carlo sigma) |
| `yards::write_lvf` | built |
| `yards::compare_shipped` | built (the sign-off's reference group on the unpruned libraries, extracted and plain, and its own comparison of pin capacitance, leakage per state and internal power, with medians, histograms and findings) |
| `yards::defect_screen` | built (series open, supply sweep, Monte Carlo population, threshold and kNN screens compared, with a scikit-learn peer), with the data in `build/defect/` and the screen of `make qa` in `reports/defect_mux2i_2_Y_tt_025C_1v80.txt` |
| `yards::report_findings` | built (every finding of the steps before it, read from their records and reports, with `make qa`'s in `reports/findings_tt_025C_1v80.txt`) |

## Set-up and use

Two commands do all set-up on a fresh machine of this kind and run the work:

| command | what it does |
| --- | --- |
| `make qa` | the main job on its defaults: load_kit, extract, characterize (nominal full grids, then 100 Monte Carlo samples of seed 11 on the full kit index) and write_lvf on o311a_1, mux2i_2, fa_1, ebufn_4, nor4b_1 and buf_8, with inv_1 and nand2_1 added for mapping, at tt_025C_1v80. It writes the release library and its report, builds the plain-netlist library of the same cells, compares both with the kit's tables (`reports/shipped_tt_025C_1v80.txt`), maps and times the small designs, runs `signoff run signoff/release_tt_025C_1v80.toml`, runs the defect screen of mux2i_2 with an open on Y over 100 instances, and ends with the findings report (`reports/findings_tt_025C_1v80.txt`). Cold at commit 6c76e6a it took 3.11 hours on eight workers, defect screen included, beside other eight-worker runs for about an hour of it, so its time alone is not measured since the sample decks changed; at commit 5643ee8, mostly alone and before the defect screen joined it, it took 2.3 hours (doc/manual.rst, CI time) |
| `make test` | the tests: the tcltest files, the fixed CI sample written afresh (nominal full grids of inv_1, nand2_1, buf_8 and nor4b_1, and 50 Monte Carlo samples at the corners of every arc), its plain-netlist library and shipped comparison, the Yosys mapping, the timed paths against ngspice, SDF, the defect screen of mux2i_2 with an open on Y on A0 to Y over 40 instances and its scikit-learn peer, the findings report, `signoff run` of `signoff/yards.toml` and `signoff/yards_plain.toml`, and the checks of the committed release library (its digest, the second method on its sigma, `signoff run signoff/release_tt_025C_1v80.toml`, mapping and timed paths). It took 49.0 minutes with two workers at commit a8bb679 on a quiet machine, and 77.3 minutes at commit 1cff778 beside a cold `make qa` on eight workers (doc/manual.rst, CI time) |

Both install what they use first (`make deps`: Debian's tcl, tcllib and tcl-dev where missing, liberty-parser from PyPI for the independent Liberty reader, and numpy, scikit-learn and pytest from PyPI for the peer of the defect screens). The EDA tools come with the machine: ngspice, Magic, Netgen, Yosys, OpenSTA and the sky130A kit in `$PDK_ROOT`. Other targets: `make study` (both extraction styles against the kit, reports/extraction_style.txt), `make proof-sigma` (the independent sigma run, reports/proof_sigma.txt) and `make plain` (the plain-netlist library). doc/manual.rst lists every target.

o311a_1, mux2i_2, fa_1 and ebufn_4 are not in the CI sample. `make qa` characterises them into the release library, which CI judges on every landing with `signoff run signoff/release_tt_025C_1v80.toml`, the digest of its inputs and the second method on its sigma.

## Sign-off

The project needs the machine's sign-off command, `signoff`. CI runs three configurations whole: `signoff/yards.toml` on the CI sample it has just built, `signoff/yards_plain.toml` on its plain-netlist library, and `signoff/release_tt_025C_1v80.toml` on the committed release library against the netlists it has just extracted. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, which CI prints.

## Timing with the library

OpenSTA reads the `ocv_sigma_*` tables only when `sta::set_pocv_mode normal` comes before `read_liberty`; given after it, `report_checks` crashed OpenSTA 3.1 (exit 139), with the kit's own library too. `report_checks -fields {slew cap input_pins variation}` then lists each stage's sigma. The Delay and Time columns, and a driver pin's slew, show the mean plus the quantile (`sta::set_pocv_quantile`, 3 by default) times sigma. The path sigma is not printed: it is the root sum of squares of the stage sigmas, or the arrival at quantile 1 less the arrival at quantile 0. doc/manual.rst (Timed paths and SDF) gives the checks that `make paths` makes on it.

## Layout

| path | contents |
| --- | --- |
| `lib/yards/` | the package |
| `templates/` | SPICE deck templates, Magic and Netgen scripts |
| `flows/` | `qa.tcl`, `ci.tcl`, `extract.tcl`, `plain.tcl`, `shipped.tcl`, `release_check.tcl`, `map.tcl`, `paths.tcl`, `readback.tcl`, `left_out.tcl`, `study.tcl`, `proof_sigma.tcl`, `disable_check.tcl`, `defect.tcl` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `sta/` | OpenSTA scripts for timed paths, SDF and statistical (POCV) timing |
| `liberty/` | the committed CI sample, rebuilt and compared in CI, and `release/`, the release library that `make qa` writes and CI judges |
| `reports/` | short committed reports, each naming the command and commit that made it |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (inputs taken from elsewhere), `faults/` |
| `doc/` | the reference manual and the design review table |
