# babka-tiles

Reusable SKY130 layout tiles, drawn in Python with gdstk and signed off one by one,
for the small SAR converter that our sensor chips share. The tiles are proved on the
converter's 8-bit split-capacitor CDAC (`cdac8`), so a new tapeout places tested
tiles instead of drawing the array again.

Every tile is a Python function that returns a `Cell`: the drawn shapes on the 5 nm
grid, its pins (net, layer and rectangle), its SPICE subcircuit and the data for a
LEF abstract. A request that breaks a design rule or leaves the grid raises an error
that names the rule as the kit's DRC deck does (`capm.1: capm w = 0.995 um, under
1.0 um`), and nothing is written.

## What is built

| Tile | Function | Signed-off cells |
|---|---|---|
| MIM unit | `tiles.mim_unit(w, l, pad)` | `mim_unit_u6` (6 x 6 um), `mim_unit_u8` (8 x 8 um) |
| Capacitor array | `tiles.cc_array(name, w, l, pitch, core, groups, nodes)` | `cc_array_u6`, `cc_array_u8`, the block's 8 x 8 map |
| Via stack | `tiles.via_stack(bottom, top, width, height)` | `via_li1_met5`, `via_met2_met4` |
| Strap | `tiles.strap(bottom, top, width, length)` | `strap_met1_met2`, `strap_met3_met4` |
| Transistor | `tiles.mos(kind, w, l, fingers)` | `nfet_w1_l0p15_f1`, `nfet_w4_l0p15_f4`, `pfet_w2_l0p5_f1`, `pfet_w8_l0p15_f4`, `nfet_g5v0d10v5_w1_l0p5_f1` (thick oxide) |
| Transmission gate | `tiles.tgate(wn, wp, l, fingers)` | `tgate_n1_p1_l0p15_f1`, `tgate_n4_p8_l0p15_f4` |
| Matched pair | `tiles.pair(w, l, fingers, pattern)` | `pair_abba_w4_l0p5_f4`, `pair_inter_w2_l0p5_f2` |
| Guard ring | `tiles.guard_ring(kind, inner_box, width)` | `ring_ptap_4x3_w0p29`, `ring_ptap_20x12_w0p65`, `ring_nwell_4x3_w0p29`, `ring_nwell_20x12_w0p65` |
| Switch slice | `tiles.switch_slice(units, sample, fingers)` | `switch_slice_b7_u6`, `switch_slice_b0_u6`, `switch_slice_b7_u8`, `switch_slice_b0_u8` |
| Reset | `tiles.reset(w_top, w_mid, l)` | `reset_u6`, `reset_u8` |
| Bootstrap driver | `tiles.bootstrap(load_um, cap_side)` | `bootstrap_u6` (15 um of load), `bootstrap_u8` (30 um of load) |

`tiles.mim_capacitance(w, l, cap)` gives one unit's capacitance and relative mismatch
sigma from the kit's model at the nominal, high or low cap corner. The benches read
Cu from it.

`cdac.model` is the charge model of the split array in sympy (`doc/charge_model.rst`).
It sizes Cs for the block (one unit), gives V_xx at every code for any capacitor
values and parasitics, and reproduces the tables of the reference paper. The `model`
bench (`benches/model.py`, `make model-bench`) holds it against ngspice on ideal
capacitors.

`doc/cc_array.rst` describes the array: its placement map, the routing rules it
refuses to break, and the coupling of the extracted array, which `make coupling`
prints and `tests/test_array_coupling.py` holds to 0.05 LSB per bit. The parasitics
bench (`benches/parasitics.py`, `doc/parasitics.rst`) reads alpha and the same
coupling report from the extracted block at every corner of a signoff run.

`doc/transistors.rst` describes the nfet and pfet rows that the transistor, the
transmission gate and the matched pair are drawn from, and `doc/tgate_ron.rst` the
transmission gate's on-resistance over the signal range and corners, from which the
VREF switches are sized.

`doc/guard_rings.rst` describes the p-tap and n-well rings and our own check that a
ring is closed in tap, li1 and met1 (`python -m tiles.checks ring GDS CELL`).
`doc/checks.rst` describes our connectivity check, which stands in for lvs on the via
stacks, straps and rings, and the pin check that it includes.

The block `cdac8` has its schematic at both unit sizes (`netlist/cdac8_u6.spice`,
`netlist/cdac8_u8.spice`) and its layout, which `cdac/build.py` assembles from the
array, a switch slice per bit and the reset, placed unchanged, with the routing and
three p-tap guard rings added. `signoff run` signs it off at both sizes in drc, lvs
and pex, and simulates the settle, sampling, parasitics, model and vxx benches on its
extracted netlist. `doc/cdac8.rst` gives its floorplan, area, switch sizes, the
figures of the schematic and of the extracted layout, and the rules it is driven by.

The vxx bench (`benches/vxx.sp`, written by `cdac/vxx.py`, with the post script
`benches/vxx.py`) reads V(TOP) at the 74 carry and end codes, each after its own
reset, and gives the INL, DNL, missing-code, INL-prediction and corrected-INL rows.
`doc/vxx.rst` describes it and gives its figures at every corner on both sizes.
The conversion bench (`benches/convert.sp`, written by `cdac/convert.py`, with the
post script `benches/convert.py`) runs a whole conversion at 67.5 mV and 1.1975 V,
deciding each trial from V(TOP) against VCM, and holds the final code and TOP's drift
to our own rows; `doc/cdac8.rst` gives its figures.

The bootstrap driver makes SAMPX, the gate of the VIN nfets that replace the VIN
transmission gates, from a 12 x 12 um MIM charged to VDD, so that the switches stay on
over the whole input range down to a 1.60 V supply. Its boot bench
(`benches/boot_u6.sp` and `boot_u8.sp`, written by `cdac/boot.py`, with the post script
`benches/boot.py`) runs the extracted driver on a copy of the block's bits 7 to 4 and
prints the sampling error, the boost, the largest voltage across any device, and the
errors after a power-up and a 10 us sample. `doc/bootstrap.rst` gives the schematic,
its operation and its figures at every corner. The driver is not in cdac8 yet.

Every listed cell has a LEF abstract at both unit sizes, committed under `lef/u6/`
and `lef/u8/` and written by `tiles/lef.py` from the same geometry as the GDS. Its
pins meet their layers' width and area rules, every other metal and cut is an
obstruction, and met4 and met5 are obstructed over the whole capacitor array.
`doc/views.rst` describes the abstracts and how a router reaches cdac8's ports.
`signoff/pending` lists every row and part of the specification that is still open.

## Set-up

The project needs Python 3.11 or newer, GNU make, GNU patch, ngspice, Magic, Netgen,
KLayout and OpenROAD, the sky130A kit under `$PDK_ROOT`, and the sign-off command
`signoff`.

```
make          # Python packages into build/venv, every layout into build/UNIT/gds
              # and every LEF abstract into build/UNIT/lef
make test     # the tests, the model bench, our connectivity check on every via stack, strap
              # and guard ring, the ring check on every guard ring, OpenROAD's reading of
              # the committed LEFs, then the settle, sampling, vxx and conversion figures
              # of the block's schematic and the boot figures of the driver's, at both sizes
```

`make lef` writes the LEF abstracts alone, `make lef-update` copies them into `lef/`
to be committed after a layout change, and `make lef-check` reads the committed ones
into OpenROAD over the kit's technology LEF.

`make netlist` rewrites the committed schematics under `netlist/` from the sizing
plan, `make decks` the V_xx, conversion and boot decks, and `make rings` runs the ring check alone on the rings already built. `make
coupling` extracts the block's array at both sizes and prints its coupling report,
`make ron` extracts both transmission gates and writes their on-resistance table
(`doc/tgate_ron.rst`), and `make sample-switch` runs the schematic-level sampling
study of `doc/design_review.rst`. `make settle`, `make sampling`, `make handoff`,
`make bits`, `make vxx`, `make convert` and `make boot` run the benches on the
schematics at both sizes through `signoff sim`: the MSB and carry settling, the sampling error
after 100 ns, TOP and MID through the hand-off to the MSB trial at ff 85 C and
ss -40 C, each bit's switch settling, the V_xx codes and whole conversions at
tt 27 C, ss -40 C and ff 85 C, and the bootstrap driver at both low-supply corners and
at ff -40 C. `make sweep` runs all 256 codes and the short code set
on the extracted block at all nine corners on both sizes and prints them side by side
(`doc/vxx.rst`); it takes several minutes and is not part of `make test`. `make
mid-metal` builds a copy of the project with the MID-metal fault and lists its alpha
and INL at every corner of both sizes. `make
vxx-time` records the run time of one extracted vxx run on one thread in
`build/bench/vxx_time.txt`, and `make vxx-study` runs the vxx bench beside a copy at
a tenfold tighter reltol and one with a late read (`doc/vxx.rst`).
The tests call `signoff extract` on the array, the block and
the smaller transmission gate, also on copies that carry a planted case
(`tests/cases/`, `tests/faults/`), `signoff run --only drc` on transistor tiles placed
inside guard rings, `signoff run --only drc,lvs` on the six switch slices that only the
block uses, and `signoff sim` on the block's schematic, its parasitics bench, and the
vxx bench on the extracted block and on copies that carry the two INL faults, the
conversion bench on the schematic, and the parasitics bench on copies with and without
the MID-metal fault. `make`
installs gdstk, numpy, sympy and pytest from PyPI.
jinja2 (extra `datasheet`) is declared in `pyproject.toml` and joins the install
when the datasheet writer that imports it is built.

## Sign-off

`signoff` is the project's sign-off command, and the project cannot be signed off
without it. `make signoff` runs it on both unit variants:

```
signoff run signoff/cdac.toml               # cdac-u6
signoff run signoff/cdac.toml -D unit=u8    # cdac-u8
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. `signoff/cdac.limits.toml` is
an exact copy of the locked specification and is never edited here.

`.ci/run` installs what it needs, runs `make` and `make test`, both sign-off runs,
and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `tiles/` | the tiles, the `Cell` class, the kit's layers and rules, the LEF writer, our own layout checks |
| `cdac/` | charge model, sizing plan, layout build, schematic writer, measurements |
| `netlist/` | committed schematics, each naming its generator in its first line |
| `benches/` | ngspice decks and the model bench |
| `lef/` | committed LEF abstracts, one folder for each unit size |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the block's rules, the charge model, the capacitor array, the transistor tiles, the guard rings, the LEF abstracts and the design review table |
| `build/` | everything built, never committed |
