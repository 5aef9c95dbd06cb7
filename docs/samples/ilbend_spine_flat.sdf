(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ilbend_spine_top")
  (DATE "Wed Dec 16 18:21:51 2026")
  (VENDOR "Ilbend")
  (PROGRAM "ilbend 0.1.0: ngspice, /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 1.800:1.800:1.800)
  (PROCESS "tt")
  (TEMPERATURE 25.00:25.00:25.00)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "ilbend_spine")
    (INSTANCE u_macro)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.543746:0.543746:0.543746) (0.494028:0.494028:0.494028))
        (IOPATH SLEEP X (0.527178:0.527178:0.527178) (0.199693:0.199693:0.199693))
      )
    )
  )
)
