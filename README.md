# ivsyncwindow

ivsyncwindow characterises the metastability of ASAP7 flip-flops, a latch and a clock gate with ngspice, down to supplies well under the kit's nominal, and writes models that timing tools read. For each cell, data edge and corner it finds the critical separation wc on the kit's transistor netlist by a secant search on the master latch's differential, which also measures the corner's tau and its own noise floor, fits tau on each side of wc from the master latch's own crossing and the window C of the recovery law |wi - wc| = C·exp(-Tm/tau) from the output, checks the fit at half the time step, and measures the delay tables of each arc (clock to output, and D to Q for the latch) and pin capacitances (the data pin with its storage latch open, and closed on each stored value). A cell and corner whose Tp or tau moves by more than 1 % at half the step runs again at a quarter of the step, and is left out of the Liberty file and listed in `signoff/pending` unless the full step agrees with the quarter step within 1 %. The results go to a JSON table and to one Liberty file per cell and corner, with the constants as `define()`d attributes on the data pin.

The method follows "Effect of RFI on the Error Probabilities of Synchronizer Circuits" (Li, Zaky and Balmain), sections II and III. Every number comes from the project's own ngspice runs.

## Set-up

On a fresh machine, from the repository root, the first command installs the package, characterises the default sample (DFFHQNx1_ASAP7_75t_R at tt_0p70v_25c and tt_0p50v_25c) and plays its written models back at unseen separations, and the second runs the tests:

    python3 -m pip install -e '.[test]' && ivsyncwindow char && ivsyncwindow fit && ivsyncwindow lib && ivsyncwindow playback
    python3 -m pytest -q

The characterisation took 9.6 minutes (417 ngspice runs) and playback 35 s (32 runs) on two cores in the CI run of `reports/ci_sample.md`, and it uses every core it may run on (`--workers N` sets the number of ngspice processes). Tests marked `sample` read the characterised sample and its playback in `build/`, so the first command must have run.

## Tools

| tool | use |
|---|---|
| ngspice 45 with OSDI | every simulation, one thread a run |
| the ASAP7 kit in `$PDK_ROOT/asap7` | cell netlists (`.sp`), model cards, `bsimcmg.osdi` |
| the ASAP7 platform in `$FLOW_HOME/platforms/asap7` | Liberty header (units, thresholds, nominal corner), LEF (area), the gate and inverter libraries that `ivsyncwindow path` maps logic onto, and the cells' Verilog models |
| `signoff` | the project's sign-off, see below |
| OpenSTA (`sta`) and Yosys | map each kind's small design and time a two-cell path in `ivsyncwindow path`, and read the written Liberty inside the sign-off |
| Icarus Verilog (`iverilog`, `vvp`) | simulate each mapped design against its RTL in `ivsyncwindow path` |

The Python packages are numpy, scipy, lmfit, scikit-learn, jinja2, liberty-parser and pytest, all from PyPI. matplotlib is optional (`pip install -e '.[plots]'`). With it, `ivsyncwindow report --kit-reference` also draws its histograms and the resolving-time plots into `build/reports/`.

## Commands

| command | reads | writes |
|---|---|---|
| `ivsyncwindow char` | kit netlists and cards, `config/` | `build/netlists/`, `build/cache/`, `build/char/<cell>/<corner>.json` |
| `ivsyncwindow fit` | `build/char/` | `build/json/<cell>.json` |
| `ivsyncwindow lib` | `build/json/`, kit header and LEF | `build/lib/<corner>/<cell>.lib` |
| `ivsyncwindow netlist` | `build/netlists/`, kit netlist | nothing; fails on any device that differs from the kit |
| `ivsyncwindow latch` | `build/json/`, kit netlist and cards | `build/latch/<cell>.json`; fails where the balanced-latch tau and a fitted tau differ by more than 10 % |
| `ivsyncwindow playback` | `build/json/`, `build/lib/`, kit netlist and cards | `build/playback/<cell>.json`; where Tr at an unseen separation misses by more than 5 % or 2 ps, it removes that cell and corner from `build/lib/`, adds it to `build/lib/left_out.json` and fails |
| `ivsyncwindow path` | `build/lib/` (or `--lib`), `synth/`, `sta/`, `tests/cases/designs/`, kit netlist, cards, gate libraries and Verilog models | `build/path/<cell>.json`; fails where a kind's design does not map onto library cells alone or differs from its RTL in simulation, or where OpenSTA and ngspice differ by more than 10 %. `--written` takes every cell and corner that the library folder holds |
| `ivsyncwindow report` | `build/json/`, `build/char/` | `reports/ci_sample.md` or the file given by `--out` |
| `ivsyncwindow report --kit-reference` | `build/signoff/<card>/` of the three card sign-offs | error histograms of the clock-to-output delays and transitions against the kit's tables, per flavour and card |
| `ivsyncwindow report --tie-study BUILD --tie PIN=LEVEL` | `build/json/` and `BUILD/json/` | wc, Tp, tau and C at the cell list's side-input level against another level |

`latch`, `playback` and `path` merge their record by corner, so a run of some corners keeps what an earlier run wrote for the others. `--cells` and `--corners` select from `config/cells.toml` and `config/corners.toml`; the default is `config/ci_sample.toml`. The nominal corner of each card (tt_0p70v_25c, ff_0p77v_0c and ss_0p63v_100c) takes its supply and temperature from the card's kit header. The committed samples of the four flip-flops are made by

    ivsyncwindow char --build build/release --cells DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_L DFFLQNx2_ASAP7_75t_SL SDFHx2_ASAP7_75t_R --corners tt_0p70v_25c ff_0p77v_0c ss_0p63v_100c

followed by `fit`, `lib`, `latch` and `playback` with the same options. The latch and the clock gate are made the same way:

    ivsyncwindow char --build build/release --cells DHLx1_ASAP7_75t_L ICGx1_ASAP7_75t_SL --corners tt_0p70v_25c ff_0p77v_0c ss_0p63v_100c

and `reports/latch.md` is the report of the latch's run. Below the nominal supply, DFFHQNx3_ASAP7_75t_L, DFFLQNx2_ASAP7_75t_SL and DHLx1_ASAP7_75t_L are characterised at tt_0p50v_25c and tt_0p40v_25c and DFFHQNx1_ASAP7_75t_R at tt_0p60v_25c, tt_0p45v_25c and tt_0p40v_25c, all in one release build folder with the nominal corners (`reports/tt_0p50v.md`, `reports/tt_0p40v.md` and `reports/supply_column.md` name the run), and `signoff/tt_0p50v.toml`, `signoff/tt_0p40v.toml` and `signoff/tt_column.toml` judge these samples. At the nominal supply the four are characterised at -40 and 125 C too (`reports/tt_temps.md`, `signoff/tt_temps.toml`), and on the ff and ss cards at 0.50 V (`reports/ff_ss_0p50v.md`, `signoff/ff_0p50v.toml`, `signoff/ss_0p50v.toml`). The kit has no tables at these supplies and temperatures, so their sign-off compares no table with the kit's. The clock gate has no committed sample yet: even at a 0.05 ps step its rising-enable tau moves by more than 1 % at both the half and the quarter step at every nominal corner (its row in `signoff/pending` gives the runs). Neither has the scan flip-flop, whose decks abort with "Timestep too small" at tt_0p70v_25c and ss_0p63v_100c, and whose ff_0p77v_0c characterisation passes but whose timed path cannot map onto a library whose only flip-flop has a scan function (its row and the method's scan flip-flop section give the runs and the mends tried). The method's Cell kinds section in `doc/method.rst` states where each kind reads Tp and Tr. A build folder of its own keeps these cells out of the CI sign-off, which reads every Liberty file in `build/lib/<corner>/`. `reports/flipflops.md` is the report of that run, and `signoff/pending` lists each cell, edge and corner it left out, with its measured miss.

## Mapping

`ivsyncwindow path` maps each kind's small design in `tests/cases/designs/` (see its README) as a user of the library would. `dfflibmap` maps the storage onto the written Liberty, except in the clock gate's register bank, whose flip-flops come from the kit's sequential library of the same flavour and card. `abc -script` maps the remaining logic with a script written into the run folder that reads the kit's SIMPLE and INVBUF libraries of the same flavour and card (`read_lib -w -s`, which skips the two-output adder cells) and runs `strash; dch; map; topo`. The script form is used because `abc -liberty` with the kit's SIMPLE library alone ends with "ABC failed with status B" in Yosys 0.69 (the library has no inverter), and because the script names the kit's libraries and mapping commands itself. The mapped netlist must hold library cells only, pass `check -assert`, and match its RTL in an Icarus Verilog simulation of 64 clock cycles with a fixed stimulus, compared twice a cycle from the third cycle on, with the kit's Verilog models renamed to the cell's flavour.

## Sign-off

The project is signed off by the `signoff` command installed on the machine. CI runs the netlist check, the balanced latch, playback and the timed path on the sample it has just built, and the timed path and mapping on every committed sample in `libs/` (`ivsyncwindow path --written --lib libs`), each failing CI when missed, and then `signoff run signoff/ivsyncwindow.toml`, which also plants the faults in `tests/faults/` in a copy of the project and requires each to be caught. `signoff/tt.toml`, `signoff/ff.toml` and `signoff/ss.toml` judge the committed Liberty samples of the four flip-flops, the latch and the clock gate in `libs/<corner>/` at each card's nominal corner, `signoff/tt_0p50v.toml`, `signoff/tt_0p40v.toml` and `signoff/tt_column.toml` those below the nominal supply, `signoff/tt_temps.toml` those at -40 and 125 C, `signoff/ff_0p50v.toml` and `signoff/ss_0p50v.toml` those of the other cards at 0.50 V, and CI runs each of them. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of unmet figures and unbuilt parts, which CI prints.

## Layout

| path | holds |
|---|---|
| `src/ivsyncwindow/` | the package |
| `decks/` | ngspice deck templates |
| `templates/` | Liberty template |
| `config/` | cell list, corners, CI sample, measurement settings and tolerance ladder |
| `bench/` | benchmarks for choosing settings: the cost of a converged point by the secant and the bisection methods (`search_cost.py`, with the bisection kept in `bisection.py`), the noise scan, the tolerance ladder and deck sizes |
| `synth/`, `sta/` | the two-flop chain and its Yosys script, the mapping script of the kinds' designs, the equivalence testbench template, and the OpenSTA script |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `libs/`, `reports/` | committed Liberty samples and the CI sample report, each naming its generator |
| `doc/` | method and design review |
| `tests/` | unit tests, `tests/cases/` (own inputs), `tests/fixtures/` (inputs from elsewhere) and `tests/faults/` (faults that the sign-off plants) |
