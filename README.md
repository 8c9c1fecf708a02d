# fukara

fukara sizes, draws and checks current-mode folding front ends on IHP SG13G2 with the 1.2 V devices
sg13_lv_nmos and sg13_lv_pmos. Its first block is the saw-tooth folding amplifier with N = 4 folds of
IF = 4 uA. This release holds the device tables of both devices, the sizing of the folder's input mirror,
copier4, from those tables, and copier4 from its sizing record through layout, extraction and sign-off,
with its cell bench run by signoff on the extracted cell at every corner.

## Commands

On a fresh machine, from the repository's root:

    make          # installs fukara, builds the folder's cells and runs signoff run signoff/folder4.toml
    make test     # installs fukara and runs the tests

Both need Python 3.11, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, KLayout,
Magic and Netgen, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists each
row, cell, fault and tool feature that is not built or not met yet.

`make` and `make test` install fukara into the virtual environment `.venv` of the repository. The
command is then `.venv/bin/fukara`, and `.venv/bin/fukara --help` lists its commands. After
`. .venv/bin/activate` in a shell, it can be run as `fukara`, as in the table below.

| Command | What it does |
|---|---|
| `fukara chars` | writes the gm/ID, ID/W, gds/ID, Cgg/W and vdsat tables of sg13_lv_nmos and sg13_lv_pmos at mos_tt, mos_ss and mos_ff into `tables/` (`make tables`) |
| `fukara size folder --folds 4 --fold-current 4u --vdd 1.2` | sizes the copier, its cascode and the comparator from the tables and writes `designs/folder4/sized.json` (`make sized`). For N folds the record is `designs/folderN/sized.json` unless `--out` names another file. A fold current or fold count that cannot be sized from the tables is refused, with the range of fold currents in the message |
| `fukara build folder designs/folder4/sized.json` | writes the netlist `cells/copier4.spice` and the layout `build/folder4/copier4.gds` from the sizing record, and the netlists `cells/copier4_core.spice` (the copier with its gate line on a pin of its own, not drawn yet) for the copier study, `cells/copier4_boost_ratio.spice` and `cells/copier4_boost_offset.spice` (the two boosters of the record, with the copier's input device and the resistor from fast to the gate line, not drawn yet) for the booster study, and `cells/comparator.spice` (not drawn yet) for the comparator study. The copier of a record of N folds is the cell copierN, written to `cells/copierN.spice` and `build/folderN/copierN.gds` |
| `make netlists` | rewrites the committed netlists after a change to the record or the generators |
| `make rings` | runs the guard-ring rule (`fukara rings`) on the GDS of every drawn cell |
| `make spec-table` | writes doc/folder4_spec.rst, the table of the specification's rows, from `signoff/folder4.limits.toml` |
| `make study-copier` | runs the copier study of doc/copier.rst, section Regulated input, on the committed netlists: both regulated input candidates of `benches/regulated/` at every corner and over 40 mismatch samples (`studies/copier_study.py`) |
| `make study-booster` | runs the booster study of doc/copier.rst, section Booster, on the committed netlists: both boosters of the sizing record and the passive copier at every corner, over rppd's sections and one drive unit either way, on the edge cases and over 40 and 200 mismatch samples (`studies/booster_study.py`) |
| `make study-comparator` | runs the comparator study of doc/comparator.rst on the committed netlists: both clamp arrangements at every corner, at ss and -40 C and at ff and 1.2 V, over 40 mismatch samples, and the points of the trade (`studies/comparator_study.py`) |
| `make predictions` | runs the comparisons of the sizing record's predictions and the settling estimates with ngspice and prints the figures that doc/copier.rst quotes |
| `signoff sim signoff/folder4.toml copier --corner ss` | runs the copier cell bench on the extracted copier4 at one corner, after `make views` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/fukara` | the package: kit, device tables, sizing, sizing record, predictions, ngspice runner, netlist and layout writers |
| `tables` | the device tables that `fukara chars` writes, committed so that sizing needs no simulator |
| `designs/folder4` | the sizing record of the N = 4 folder |
| `cells` | the generated netlists, committed and compared with a fresh build by signoff |
| `benches` | ngspice decks that signoff runs, with the post scripts that compute figures from their data |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `doc` | the device tables, the copier's and the comparator's design notes and the design review table |
| `studies` | scripts of studies that run outside the tests and CI, such as the speed comparison of doc/chars.rst, the copier and booster studies of doc/copier.rst and the comparator study of doc/comparator.rst |
| `tests` | pytest tests, with their own inputs in `tests/cases` |
