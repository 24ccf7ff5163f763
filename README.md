# davga-sizer

davga-sizer sizes receiver baseband VGAs on SKY130. It keeps each design in one frozen record (`designs/*.toml`) and writes the SPICE netlist and the GDS from that record, so nothing downstream is edited by hand. The first block is the gm-boosted feedback VGA. `davga-sizer size` sizes the whole block from its specification at the worst corner and writes `designs/vga.toml`, and `davga-sizer predict` computes every figure of that record at the corners and crossings (`doc/sizing.rst`). `davga-sizer netlist` writes the whole block's SPICE netlist from that record, and its op, ac, noise and common-mode step (cmstep) benches and its loop probes are held to the specification on the schematic (`doc/vga.rst`). The block's layout is not drawn yet. The tool builds its input pair cell, `vga_pair`: two nfet_01v8 devices of W/L = 200/2 µm each, placed common-centroid (ABBA over BAAB) in 40 fingers a side, with a dummy finger at each row end and a p+ guard ring tied to vss.

## Set-up

On a fresh machine, run these two commands from the project's root:

    make
    make test

`make` installs the Python dependencies, checks that every record in `designs/` equals what `davga-sizer record` and `davga-sizer size` write and that `doc/sizing.rst` equals what `davga-sizer predict` writes, and writes the netlist and layout of each pair record (for example `build/netlist/vga_pair.spice` and `build/gds/vga_pair.gds`), the block's netlist with its bench parameters (`build/netlist/vga.spice` and `build/netlist/vga_params.spice`, which holds the input common mode and the common-mode step bench's run length), and the device probe cells. `make test` runs the tests.

The project needs these tools on the PATH: ngspice, Magic, Netgen, KLayout and `signoff`, the project's sign-off command. The process kit sky130A must lie under `$PDK_ROOT`. Layout is drawn with klayout.db, from the `klayout` Python package, the figures are drawn with matplotlib, and the tests run under pytest.

## Sign-off

    make signoff

runs `signoff run signoff/vga.toml`, which checks DRC (the kit's KLayout deck and Magic's full rules), LVS with Netgen, extraction, and every row of the specification. Until the block's layout exists, each row is held on the block's schematic as the item ROW/schematic at tt, ss_hot and ff_cold. The benches are in `benches/`: op, ac, noise and cmstep, and the gain-change case gainstep. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every specification row and every part of the plan not yet met or built. The specification's limits are in `signoff/vga.limits.toml`.

    make symmetry

extracts each pair cell and compares the wiring of its two halves (see `doc/pair.rst`). CI runs it after `signoff run`, and the planted fault `pair_rows_not_turned` in `tests/faults/` shows that it catches an unsymmetric layout. `signoff/vga.limits.toml` and `signoff/pending` are locked copies, and the project may only drop or narrow pending rows.

## Commands

| Command | Result |
|---|---|
| `davga-sizer record NAME --w-um W --l-um L --fingers N --rows R -o FILE` | writes the design record of a pair cell (`make records` writes every one in `designs/`) |
| `davga-sizer size signoff/vga.limits.toml -o designs/vga.toml [--strict]` | sizes the VGA at ss, 1.62 V and 125 °C and writes its record with a table of every shortfall; `--strict` writes nothing and fails when a limit is missed |
| `davga-sizer predict designs/vga.toml [--doc doc/sizing.rst]` | prints the predicted figures at every corner, crossing and setting, and compares them with the schematic figures in `data/schematic_vga.csv` (`make predict` writes the page) |
| `davga-sizer schematic-figures designs/vga.toml [--from build/signoff/vga] [-o data/schematic_vga.csv]` | copies the schematic figures of the last `signoff run` with the netlist's fingerprint, which `predict` checks (`make schematic-figures`) |
| `davga-sizer gainstep-figures designs/vga.toml --from build/gainstep -o data/gainstep_vga.csv` | collects the gain-change transient's figures at tt, ss_hot, ff_cold and ss, 1.62 V, −40 °C from its `signoff sim` runs (`make gainstep` runs them, about 15 minutes) |
| `davga-sizer benchmark` | times `size` and `predict`, in turn with the same at a reference revision (`--reference`, default 935c201, which needs git), and writes `data/sizer_speed.csv` (`make benchmark`) |
| `davga-sizer check DESIGN.toml` | reads and validates a design record |
| `davga-sizer netlist DESIGN.toml -o FILE [--params FILE] [--limits FILE]` | writes the SPICE subcircuits of a pair or VGA record, and for a VGA the benches' parameters: `vcm` and `cmstep_stop`, the cmstep bench's run after its step, from the record's predicted step at the corners of `--limits` (default `signoff/vga.limits.toml`) |
| `davga-sizer margins designs/vga.toml [--op FILE --process P --temp T]` | prints the headroom margins at the op bench's operating point (the op bench's post script, `benches/op_margins.py`) |
| `davga-sizer loop [--netlist F --header F --dir D --gset N --replace F]` | breaks the block's main, boosting and whole loops by connectivity and prints their margins (bench loop; the options default to signoff's environment) |
| `davga-sizer cmloop [same options]` | breaks the common-mode loop at the MSNK gates and prints its margin and its gain at 1 kHz (bench cmloop) |
| `davga-sizer layout DESIGN.toml -o FILE` | writes the GDS of a pair record |
| `davga-sizer probe CELL --gds FILE --netlist FILE` | writes a device probe cell (`vga_pfet_probe`, `vga_nfet_lmin`, `vga_pfet_lmin` or `vga_pfet_lvt_lmin`) |
| `davga-sizer symmetry NETLIST [--cell NAME]` | compares the twin couplings of the pair's halves in an extracted netlist |
| `davga-sizer tables [--width W ...]` | sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt in ngspice at every table finger width, or at the widths given, and writes or merges the gm/ID tables in `data/gmid/` |
| `davga-sizer passives` | measures the ladder unit, the sense segment, the MIM capacitor, the tap switch and drain junctions in ngspice and writes `data/passives.csv` |
| `davga-sizer mismatch` | fits the Pelgrom coefficients from the kit's mismatch models and writes `data/pelgrom.csv` |
| `davga-sizer figures` | draws the gm/ID figures of `doc/characterisation.rst` from the tables |

The tables, the passive data and the Pelgrom fit are committed, so `make` does not rerun them. `make tables`, `make passives`, `make mismatch` and `make figures` regenerate them, and `make test` regenerates one slice of the tables and compares it with the committed file.

A record that breaks a rule (a size under the kit's minimum, a finger too wide for the taps to reach, a finger count that does not divide the width, an odd common-centroid arrangement, a missing field) is refused with a message that names the field, and nothing is written.

## Documents

- `doc/pair.rst`: the input pair cell, its placement, gate contacts and tap reach, the wiring-symmetry check, the records and the device probe cells.
- `doc/characterisation.rst`: the gm/ID tables, the Pelgrom fit, the passive data and their second opinions.
- `doc/sizing.rst`: the sized VGA and its predicted figures beside the schematic's, written by `make predict`.
- `doc/vga.rst`: the block's netlist, its op, ac, noise and cmstep benches, the margin script, the loop probes and the schematic's figures at the sign-off corners.
- `doc/design_review.rst`: the findings of the plan's design reviews and how each is covered.
