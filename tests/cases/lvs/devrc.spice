* Schematic of the dev layout tests/cases/lvs/devrc.tcl (W, L in um, plain numbers).
.subckt devrc rnear rfar VGND
XR1 rnear rfar VGND sky130_fd_pr__res_high_po_0p69 l=15.78
XM1 VGND rfar VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
