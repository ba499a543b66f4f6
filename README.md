# YARDS

YARDS is a Tcl 8.6 package for library QA of sky130_fd_sc_hd. It extracts each cell from its layout with Magic, compares the extraction with the kit's CDL in Netgen, characterises the extracted netlist in ngspice 45 with the kit's own models, and writes Liberty that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs; the kit's shipped Liberty supplies only the header conventions, pin functions and table indexes.

```tcl
package require yards
yards::load_kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt_025C_1v80
yards::extract -cells {buf_8 nor4b_1} -with magic
yards::characterize -out build/lib
yards::write_lvf -corner tt_025C_1v80
```

## Set-up and use

Two commands do all set-up on a fresh machine of this kind and run the work:

| command | what it does |
| --- | --- |
| `make qa` | the main job on its defaults: load_kit, extract, characterize and write_lvf on inv_1, nand2_1, buf_8 and nor4b_1 at tt_025C_1v80, then the merged library, the Yosys mapping, the timed paths and the whole sign-off run |
| `make test` | the tests: the tcltest files, the fixed CI sample written afresh, the Yosys mapping, the timed paths against ngspice, SDF, and `signoff run signoff/yards.toml` |

Both install what they use first (`make deps`: Debian's tcl, tcllib and tcl-dev where missing, and liberty-parser from PyPI for the independent Liberty reader). The EDA tools come with the machine: ngspice, Magic, Netgen, Yosys, OpenSTA and the sky130A kit in `$PDK_ROOT`.

## Sign-off

The project needs the machine's sign-off command, `signoff`. CI runs `signoff run signoff/yards.toml` whole on the library it has just built, and only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, which CI prints.

## Layout

| path | contents |
| --- | --- |
| `lib/yards/` | the package |
| `templates/` | SPICE deck templates, Magic and Netgen scripts |
| `flows/` | `qa.tcl`, `ci.tcl`, `map.tcl`, `paths.tcl`, `study.tcl` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `sta/` | OpenSTA scripts for timed paths and SDF |
| `liberty/` | the committed library sample, rebuilt and compared in CI |
| `reports/` | short committed reports, each naming the command and commit that made it |
| `tests/` | tcltest files, `cases/` (inputs the project writes), `fixtures/` (inputs taken from elsewhere), `faults/` |
| `doc/` | the reference manual and the design review table |
