# sidelatch

sidelatch is an add-on cell library for the SKY130 process. Its cells drop into the rows of the kit's high-speed library sky130_fd_sc_hs (the sky130hs platform of OpenROAD-flow-scripts). The first release holds error-detecting flip-flops, a transition detector, a canary flip-flop, a sticky error accumulator, a transmission-gate latch family and clock buffers.

Every cell starts as an xschem schematic on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 and a Magic layout drawn by the project's layout generator. All other views are built from these two sources.

## 1. Cells

The cells drawn so far are listed in the table below. The library cell list is [library] cells of signoff/sidelatch.toml, which the Makefile and the tests read. The other cells of the first release stand in signoff/pending.

Timing views (Liberty, Verilog and the balance bench) are built for the library cells that have a characterisation description in sidelatch/characterize/cells.py, which `python3 -m sidelatch.characterize.cells` prints. si_edff_1 has none yet, so its liberty, logic and arcs items stand in signoff/pending, and a test fails if a library cell without a description has no such rows.

| Cell | Function | Sites | Views |
|---|---|---|---|
| si_clkbuf_4 | Clock buffer, two inverter stages, drive 4 | 7 | schematic, layout, CDL, LEF, Liberty, Verilog |
| si_dlxtp_1 | Positive transmission-gate latch with a local GATE buffer | 12 | schematic, layout, CDL, LEF, Liberty, Verilog |
| si_edff_1 | Rising-edge flip-flop with a pulsed shadow latch and an error output ERR | 46 | schematic, layout, CDL, LEF |

## 2. Commands

Build the library views under build/ (layouts, CDL, GDS, LEF, the row template, the extracted netlists, Liberty of each corner, Verilog models and the balance bench):

    make

Run the project's tests and then the sign-off:

    make check

On a fresh machine these two commands do all the set-up. `make` first creates the project environment, a virtual environment in build/venv that holds the Python package and its dependencies (`make install`), then extracts each cell with `signoff extract`, characterises the extracted netlists in ngspice and writes the Liberty and Verilog views. `make check` runs the tests, in parallel on every usable core, and then `signoff run signoff/sidelatch.toml`.

The characteriser starts each setup, hold and width search from the value in the committed Liberty of lib/ (section 5), so a rebuild from an unchanged netlist gives the committed tables again.

`make update` copies the views built under build/ over the committed ones. `make study-clock-buffer` runs the clock buffer effort study and rewrites doc/studies/clock_buffer_effort.rst, `make study-pulse-width` runs the pulse-width study of si_dlxtp_1 and rewrites doc/studies/pulse_width.rst, `make study-constraint-interpolation` runs the constraint midpoint study and rewrites doc/studies/constraint_interpolation.rst, and `make study-edff-sizing` runs the sizing study of si_edff_1 against sky130_fd_sc_hs__dfxtp_1 at tt, ss and ff and rewrites doc/studies/edff_sizing.rst.

## 3. Tools

The project needs these tools on PATH, with the SKY130 kit in $PDK_ROOT (sky130A) and OpenROAD-flow-scripts in $FLOW_HOME:

| Tool | Use |
|---|---|
| Magic 8.3 | GDS and LEF from the layouts |
| xschem 3.4 | CDL from the schematics |
| ngspice 45 | characterisation, studies and benches |
| KLayout (Python module klayout) | layout geometry in the generators and tests |
| OpenROAD (openroad -python) | kit LEF read by the row template generator |
| netgen | LVS inside signoff |
| signoff | sign-off of the library (`signoff run signoff/sidelatch.toml`) and extraction of the cells (`signoff extract`) |

`make install` creates build/venv with `python3 -m venv` (Python 3.11) and installs the package in pyproject.toml into it with `pip install -e ".[test]"`, leaving the machine's own Python untouched. The Makefile, the tests and the builds of the planted faults run build/venv/bin/python. The machine's python3 reads only the cell and corner lists for the Makefile, which need the standard library alone. The versions in use are listed in the table below.

| Package | Version | Use |
|---|---|---|
| klayout | 0.30.12 | layout geometry |
| liberty-parser | 0.0.29 | Liberty groups, written by the characteriser and read by the Verilog writer |
| lark, numpy, sympy | 1.3.1, 2.4.6, 1.14.0 | dependencies of liberty-parser |
| pytest | 9.2.0 | tests |
| pytest-xdist, execnet | 3.9.0, 2.1.2 | tests on every usable core |

## 4. Sign-off

`make check` ends with `signoff run signoff/sidelatch.toml`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failed item is listed in signoff/pending with its reason, and the library is not signed off. The specification limits stand in signoff/sidelatch.limits.toml, a locked copy that is never edited here.

## 5. Timing Views

The Liberty of each corner holds delay, slew and energy tables at 7 input slews by 7 loads, pin capacitance and leakage. Delay and slew run from input 50% to output 50%, and from 20% to 80% of the supply, as in the hs Liberty.

si_dlxtp_1 also carries setup_falling and hold_falling of D against the falling edge of GATE, and a min_pulse_width group of GATE, each with the load on Q as an axis (related_output_pin Q), so that static timing applies them at the load of the net. Each kind of table has its own axes, listed in the table below, with points placed where its curve bends, so that static timing's linear interpolation between points errs on the safe side or is optimistic by at most 3 ps or 3% (setup and widths) or by the 2 ps hold margin (hold). The loads are taken from the seven table loads of Q.

| Table | GATE slews (ns) | D slews (ns) | Loads on Q |
|---|---|---|---|
| setup_falling | 0.01, 0.3, 1.5 | 0.01, 0.06, 0.15, 0.3, 0.45, 0.6, 0.8, 1.1, 1.5 | 1st, 5th, 6th and 7th |
| hold_falling | 0.01, 0.06, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.1, 1.5 | 0.01, 0.45, 1.5 | 1st and 7th |
| min_pulse_width | 0.01, 0.2, 0.45, 0.8, 1.5 | (D at 0.1) | 1st and 7th |

OpenSTA 3.1.0 and the STA inside OpenROAD 26Q2 keep the setup of si_dlxtp_1 that they computed at the first load on Q when set_load changes that load within one session (with 100 ps slews and the Liberty of commit ad24bfd, the 24.6 ps found at 0.5 fF is still reported after a change to 42.4 fF, where a fresh session at 42.4 fF reports 227.1 ps). Final timing of a block with these latches is therefore read in a fresh session after the last change of load, as the report stage of the flow does.

Setup is the D-to-GATE offset at which the D-to-Q delay has grown 5% over its long-offset value. Hold is the earliest D change after GATE falls that keeps the stored value and leaves Q within 10% of supply of its rail at every time, plus 2 ps. A high GATE pulse counts when it stores both values; a low pulse counts when D, moving in its middle, reaches Q no sooner than 2 ps before the GATE-to-Q delay of a long low pulse, storing either value. The largest table load of Q and its max_capacitance are the largest load at which a 250 ps GATE high pulse stores both values at tt_025C_1v80, at most 150 fF per unit of drive. The Verilog models take their delays and timing checks from the typical Liberty at 100 ps and 5 fF per unit of drive; a negative hold is written with $setuphold.

Each value that a search tries runs in a transient of its own, from time zero, so its outcome does not depend on the other searches. Where the committed Liberty holds a table on the same axes, the characteriser confirms each committed setup, hold and width in two transients (the cell passes at the committed value and fails 1 ps short of it), which are the transients that found it, and searches again, from the committed value, only where the confirmation fails. `make study-constraint-interpolation` simulates every constraint at the midpoint of each cell edge and at each cell centre of its table, at both corners, and writes doc/studies/constraint_interpolation.rst. It runs outside CI, because its searches have no committed value to start from.

## 6. Layout

A cell plan in layout/plans/ lists the transistor columns of the n and p rows, and the layout generator draws the diffusions, contacts, gates and routes from it. The larger plans place their columns with sidelatch/layout/columns.py at the least legal distance or at a stated one, join split gates whose nets cross in poly over the contact between them, and route on li1 spines and on met1 tracks at the router's met1 pitch of 0.37 um. Signal pins are on li1, each with a spot where the router can land an mcon and its met1.

The folders of the project are listed in the table below.

| Path | Content |
|---|---|
| xschem/ | schematics and symbols |
| layout/plans/ | cell plans read by the layout generator |
| layout/ | Magic layouts written by `python3 -m sidelatch.layout` |
| cdl/, lef/ | CDL and LEF views |
| lib/ | Liberty of each corner, written by `python3 -m sidelatch.characterize.liberty` |
| verilog/ | Verilog models, written by `python3 -m sidelatch.characterize.verilog` from the typical Liberty |
| benches/ | signoff benches, with balance.sp written by `python3 -m sidelatch.benches.balance` |
| template/hs_row.toml | hs row template written by `python3 -m sidelatch.template` |
| sidelatch/ | Python package: generators, corner table, ngspice runner, characteriser and studies |
| doc/, doc/studies/ | review table, and the reports that the studies write |
| tests/faults/ | planted faults that signoff applies to a copy of the project (`[[fault]]` in signoff/sidelatch.toml) |
| tests/ | pytest tests, with the inputs written here in tests/cases/ and extracts of the kit in tests/fixtures/ |
