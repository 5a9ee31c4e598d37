# Bitsiz

Bitsiz is a Tcl sizing tool for low-power comparators on SKY130. It reads a comparator specification held in a Tcl dict (`specs/*.tcl`), sizes the devices, and writes the views a chip team needs: xschem schematics and symbols, SPICE netlists, Magic layouts with GDS and LEF, and a datasheet of ngspice measurements on the extracted layout beside the model's predictions. The first block is the zero-crossing detector (ZCD) of a level-crossing ADC, after "Design and Optimization of Low-power Level-crossing ADCs" (sections 3.1 and 4.3). The second is a StrongARM comparator.

The present release draws stage 1 of the ZCD preamplifier (`zcd_stage1`) from sizes derived in `doc/stage1.rst`, the ZCD's unidirectional latch (`zcd_latch`, `doc/latch.rst`) and its bias current DAC (`zcd_bias`, `doc/bias.rst`), which puts 252 nA at the top code into one finger of the unit that every tail mirrors, runs stage 1 and the latch on that DAC at bias codes 1 to 4, where the LVT PMOS leakage at 85 C is closest to their currents, holds stage 1 50 and 300 mV past balance to show that its common-mode loop stays still, holds the delay model of the thesis's section 3.1.1 against stage 1 in ngspice (`doc/delay_model.rst`), and builds gm/ID tables and mismatch coefficients of the two LVT devices (`doc/tables.rst`). It reads and checks a request (`bitsiz check`, `doc/request.rst`), fits the latch's delay, current and input capacitance at every evaluation corner, predicts every figure of the whole ZCD at every evaluation corner from a sizes file (`bitsiz predict`), and chooses the three stages by a seeded search over that prediction (`bitsiz size`, `doc/sizing.rst`). The default request is out of reach of the stage circuit: no candidate keeps every stage's bandwidth at the table corners within the current limit, so `make` writes the candidate of least shortfall and the block's rows stay open. Stages 2 and 3, the top level and the block-level benches are open items in `signoff/pending`.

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

    make            # sizes the ZCD, then schematics, symbols, netlists and layouts into build/
    make size       # the sizer's choice and its prediction at every corner, into build/views/zcd/sizes.tcl and predicted.tcl
    make tables     # gm/ID tables and mismatch coefficients of nfet_01v8_lvt and pfet_01v8_lvt into build/tables/, about 540 MB
    make fits       # the latch's delay, current and input capacitance at the 17 evaluation corners, into build/fits/latch.tcl
    make recompute  # the thesis's least stage bandwidth for 60 ns of dispersion, into build/recompute.tcl
    make predict    # every figure of the committed sizes at every evaluation corner, into build/predicted.tcl
    make test       # tables, fits, the recomputation, the sizer, unit tests, the prediction, then signoff run on signoff/zcd.toml and signoff/strongarm.toml

    bin/bitsiz check specs/zcd.tcl            # says whether a request is valid, or names the key at fault
    bin/bitsiz predict --sizes FILE           # the constraints at their worst corners for one sizes file
    bin/bitsiz size --seed N --output DIR     # the seeded search; it refuses a request that no candidate meets
                                              # and writes nothing, unless --best 1 asks for the least shortfall
    bin/bitsiz compare                        # stage 1 and the bias DAC predicted beside signoff's last run

`make designs` refreshes the committed copies of the sizer's choice and of the generated views in `designs/zcd/`, which signoff compares with every fresh build. `bin/bitsiz help` lists the tool's commands.

## Layout of the repository

| path | contents |
|---|---|
| `bin/bitsiz` | command entry |
| `lib/bitsiz/` | the Tcl package (`package require bitsiz`), loadable in tclsh and in Magic, and its layout library (`package require bitsiz::layout`), loaded in Magic only |
| `layout/` | one Magic Tcl layout generator a cell, each with the procs `check` and `draw` |
| `specs/` | requests, locked copies of the specification |
| `sizes/` | the designed sizes of the latch and the bias DAC, which the sizer keeps |
| `designs/zcd/` | committed copies of the sizer's choice (`sizes.tcl`, `predicted.tcl`) and of the generated views |
| `benches/` | ngspice decks run by signoff |
| `signoff/` | sign-off configurations, locked limits, `pending` |
| `tests/` | tcltest files, `cases/`, `fixtures/`, `faults/`, `misses` |
| `doc/` | hand calculations, design review, CI budget |

The specification's corners and rows are locked: `specs/*.tcl` and `signoff/*.limits.toml` are copies of the shared lock, made with `rsync -rl --exclude pending ../shared/lock/ .`, and `signoff run` compares them.
