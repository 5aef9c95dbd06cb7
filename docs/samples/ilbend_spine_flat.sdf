(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ilbend_spine_top")
  (DATE "Wed Dec 16 17:48:47 2026")
  (VENDOR "Ilbend")
  (PROGRAM "ilbend")
  (VERSION "0")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "ilbend_spine")
    (INSTANCE u_macro)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.458856:0.458856:0.458856) (0.413434:0.413434:0.413434))
        (IOPATH SLEEP X (0.457966:0.457966:0.457966) (0.145533:0.145533:0.145533))
      )
    )
  )
)
