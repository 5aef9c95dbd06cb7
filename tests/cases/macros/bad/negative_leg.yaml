# expect: resistor.legs[1]
# Bad case for the description gate: negative leg (must be rejected)
name: ilbend_spine
kit: sky130A
corner: tt
model_library: legacy
ports:
  inputs:
  - A
  - SLEEP
  outputs:
  - X
  power: VPWR
  ground: VGND
driver:
  cell: sky130_fd_sc_hd__lpflow_isobufsrc_1
  connect:
    A: A
    SLEEP: SLEEP
receiver:
  cell: sky130_fd_sc_hd__lpflow_inputiso0p_1
  connect:
    SLEEP: SLEEP
    X: X
resistor:
  material: res_high_po
  width: 0.69
  legs:
  - 4.91
  - -3.62
  - 4.91
  uturns: 2
  gap: 0.48
  head: kit
load:
  device: sky130_fd_pr__nfet_01v8
  w: 1
  l: 1
