# Bitsiz

Bitsiz is a Tcl sizing tool for low-power comparators on SKY130. It reads a comparator specification held in a Tcl dict (`specs/*.tcl`), sizes the devices, and writes the views a chip team needs: xschem schematics and symbols, SPICE netlists, Magic layouts with GDS and LEF, and a datasheet of ngspice measurements on the extracted layout beside the model's predictions. The first block is the zero-crossing detector (ZCD) of a level-crossing ADC, after "Design and Optimization of Low-power Level-crossing ADCs" (sections 3.1 and 4.3). The second is a StrongARM comparator.

The present release draws stage 1 of the ZCD preamplifier (`zcd_stage1`) from sizes derived in `doc/stage1.rst`, the ZCD's unidirectional latch (`zcd_latch`, `doc/latch.rst`) and its bias current DAC (`zcd_bias`, `doc/bias.rst`), holds the delay model of the thesis's section 3.1.1 against stage 1 in ngspice (`doc/delay_model.rst`), builds gm/ID tables of the two LVT devices from which it predicts the stage at every corner (`doc/tables.rst`), and fits the latch's delay and current at every table corner for the delay model. The sizer, the other cells and the block-level benches are open items in `signoff/pending`.

## Tools

| tool | version on the build machine | Debian package where missing |
|---|---|---|
| tclsh, tcllib, tcltest | 8.6.16, 2.0, 2.5 | tcl, tcllib |
| ngspice | 45 | ngspice |
| xschem | 3.4.7 | xschem |
| Magic | 8.3.629 | none in Debian 13: installed with the machine |
| Netgen, KLayout | 1.5, 0.30 | netgen-lvs, klayout |
| signoff | 1.6 | none: installed with the machine |
| SKY130 kit | sky130A under `$PDK_ROOT` | none |

`signoff` is the project's sign-off. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Use

    make            # schematics, symbols, netlists and layouts of the default request into build/
    make tables     # gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt into build/tables/, about 500 MB
    make fits       # the latch's delay and current at the 15 table corners, into build/fits/latch.tcl
    make recompute  # the thesis's least stage bandwidth for 60 ns of dispersion, into build/recompute.tcl
    make test       # tables, fits, unit tests, the recomputation, then signoff run on signoff/zcd.toml and signoff/strongarm.toml

`make designs` refreshes the committed copies of the generated views in `designs/zcd/`, which signoff compares with every fresh build. `bin/bitsiz help` lists the tool's commands.

## Layout of the repository

| path | contents |
|---|---|
| `bin/bitsiz` | command entry |
| `lib/bitsiz/` | the Tcl package (`package require bitsiz`), loadable in tclsh and in Magic, and its layout library (`package require bitsiz::layout`), loaded in Magic only |
| `layout/` | one Magic Tcl layout generator a cell, each with the procs `check` and `draw` |
| `specs/` | requests, locked copies of the specification |
| `designs/zcd/` | sizes and committed copies of generated views |
| `benches/` | ngspice decks run by signoff |
| `signoff/` | sign-off configurations, locked limits, `pending` |
| `tests/` | tcltest files, `cases/`, `fixtures/`, `faults/`, `misses` |
| `doc/` | hand calculations, design review, CI budget |

The specification's corners and rows are locked: `specs/*.tcl` and `signoff/*.limits.toml` are copies of the shared lock, made with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares them.
