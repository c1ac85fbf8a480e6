// unbal_05_r2 as tla sdf writes it, edited to drop the INTERCONNECT to s2: a test input of tla check sdf
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "unbal_05_r2")
  (DATE "none")
  (VENDOR "TopologyLoadAudit")
  (PROGRAM "tla sdf")
  (VERSION "1")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "unbal_05_r2")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT in s1 (0.26006310769:0.26006310769:0.26006310769) (0.26006310769:0.26006310769:0.26006310769))
        (INTERCONNECT in s3 (0.106976241795:0.106976241795:0.106976241795) (0.106976241795:0.106976241795:0.106976241795))
      )
    )
  )
)
