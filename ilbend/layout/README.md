# ilbend.layout — stage "Layout"

## draw.py: `draw_macro(macro, outdir) -> LayoutResult`

Runs Magic 8.3 in batch (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc draw.tcl`,
cwd = `outdir`) on a script filled from `tcl/draw_macro.tcl`. Writes, all below `outdir` (never below `$PDK_ROOT`):

| file | what |
| --- | --- |
| `outdir/<name>.gds` | the macro, top cell `<name>` (= `macro.name`, `ilbend_spine` for the spine); the kit's cells are copied in from the kit's GDS |
| `outdir/mag/<name>.mag` | top cell: instances, routing, ports |
| `outdir/mag/<name>_res.mag` | the resistor, `magic::gencell sky130::sky130_fd_pr__res_high_po_0p69` (l 5 nx 3 snake 1 for the spine), renamed from Magic's random name; keeps its gencell parameters |
| `outdir/mag/<name>_load.mag` | the load, `magic::gencell sky130::sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 topc 1 botc 0 guard 1` |
| `outdir/draw.tcl`, `outdir/draw.log` | the script that was run and Magic's output |

The kit's standard cells are *not* saved: `<name>.mag` refers to them as
`use sky130_fd_sc_hd__... XDRV $PDKPATH/libs.ref/sky130_fd_sc_hd/mag`; the kit's magicrc resolves them.
To read the layout in Magic: `addpath outdir/mag; load <name>` (rc = the kit's sky130A.magicrc). Set
`extract path <somewhere in outdir>` before extracting so no .ext lands next to the kit's cells.

Instances in the top cell: `XDRV` (driver), `XRCV` (receiver), `R1` (resistor), `M1` (load),
`XTAP0..2` (sky130_fd_sc_hd__tapvpwrvgnd_1: VPB = VPWR through the n-well tap, VNB = VGND through the p-tap).
Ports (met1 labels, Magic `port` with class/use), in this order: `A` 1 input, `SLEEP` 2 input, `X` 3 output,
`VPWR` 4 power, `VGND` 5 ground. Internal nets carry plain met2 labels (not ports): `rnear` = driver X to the
resistor's first (bottom-left) head, `rfar` = the resistor's last head to receiver A and the load gate.
Magic's extraction of the spine gives `.subckt ilbend_spine A SLEEP X VPWR VGND` with
`XR1 rfar rnear VGND ilbend_spine_res`, `XM1 VGND rfar VGND VGND ilbend_spine_load`,
`XXRCV rfar SLEEP VGND VGND VPWR VPWR X ...inputiso0p_1`, `XXDRV A SLEEP VGND VGND VPWR VPWR rnear ...isobufsrc_1`. Both guard rings (p-tap, resistor and
nfet) and the load's source, drain and body are on VGND.

`LayoutResult` fields: `top`, `gds`, `mag_dir`, `outdir`, `script`, `log`, `resistor_cell`, `load_cell`,
`resistor_params` / `load_params` (gencell parameters incl. `device`), `resistor_origin` / `load_origin`
(um, cell origin in the top cell), `cells` (instance -> kit cell), `ports` (name -> (layer, box um)).

Legs to gencell `l` (see draw.py's docstring): inner leg = `l - 2w`, end leg = `l - w + mask_clearance + 0.08`
(mask_clearance 0.52 for every flavour but res_high_po_0p35, whose -2.16 puts its heads inside the legs' own l: end legs l - w - 2.08; read from the proc Tcl runs, the last of two for res_xhigh_po_0p35), gap = the generator's `res_spacing` (0.48). A description that no `l`
draws raises `DescriptionError` naming `resistor.legs` (or `resistor.gap`).

## drc.py

`magic_drc(source, top, outdir)` (source = a .gds or a mag dir; flattened, style `drc(full)`, its own
Magic process), `klayout_drc(gds, top, outdir)` (`sky130A_mr.drc`, feol+beol, `-rd top_cell=`); both
raise `GateError` (count + first rules) on any error unless called with `gate=False`; `drc_gate(layout, outdir)`
runs both (side by side, `run_both`) and raises `GateError` on any error. tests/test_layout_spine.py checks
that both catch a met1 sliver narrower than the minimum width, which the test adds to a copy of the GDS.

## lvs.py

`lvs_macro(macro, extraction, outdir)` writes the schematic (`ilbend/schematic.py`) to
`outdir/<name>_schematic.spice` and compares it with the extraction's LVS netlist in netgen (in
`outdir/clean`); `compare(schematic, extraction, outdir)` compares any schematic file with the
extraction, `run_lvs(layout, schematic, cell, outdir)` any two netlists. The result is read from
netgen's JSON report (device and net counts, unmatched nets and devices, property errors such as a
resistor's l outside the setup's 1 %, pins); all raise `GateError` on a mismatch unless called with
`check=False`. tests/test_lvs_spine.py runs the comparison on schematics written by patched copies of
`ilbend/schematic.py` (tests/cases/faults/schematic_*.patch: l 5 % long, load left out, receiver
input open) and checks each fails for its own reason.

## gds_measure.py

`measure_resistor(gds, top)` -> legs / gaps / widths / heads in um from 66/13 and 66/20;
`resistor_gate(gds, macro)` raises `GateError` beyond one grid step (0.005 um).

## Kit cells extracted (`cell_extract.py`)

`extracted_cell_dut(kit, cell, workdir, parasitics="rc", stress=None) -> Dut`: one kit standard cell
extracted by Magic from a private copy of its .mag (its own Magic process, nothing saved, nothing
written below the kit), W/L/SA/SB as plain um numbers, ports in the kit's .subckt order. `"rc"` (the
default) is Magic's R+C: `extresist all` after a plain `extract all` (every net, internal ones
included: a net without resistors is an error), its resistors and devices, the capacitors of the
C-only run (extresist roughly doubles them), and sa/sb on every device from the layout
(`stress.py`: the distance from each gate edge to the end of its diffusion, across other gates,
strips combined by width as BSIM4 does). `"c"` is the C-only netlist (`cthresh 0`). One Magic run a
cell is cached in `<cell>_<hash>.magic/`, each variant in `<cell>_{rc_sasb|rc|c_sasb}_<hash>.spice`
(hash of the .mag and the Tcl template). The spine and `ilbend cells` characterise their cells from
these netlists (`cell_netlist: extracted`, `--netlist extracted`), so the kit's tables are compared against the 10 % bound for extracted netlists.
