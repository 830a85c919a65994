* ----------------------------------------------------------------------------
* thresholds.spice  four-tap threshold string
* ----------------------------------------------------------------------------
* 32 equal res_high_po units from vth_hi down to vth_lo, 10 mV a unit at
* 0.32 V across, 5 uA. Taps sit 3, 9, 16 and 25 units below the top.

.subckt thresholds vdd vss vth_hi vth_lo th1 th2 th3 th4

* ------------------------------------------------------------------ units 1 to 3
xr1       vth_hi n1    vss  sky130_fd_pr__res_high_po w=2 l=12   $ 2 kOhm a unit, 2 um wide for matching
xr2       n1    n2    vss   sky130_fd_pr__res_high_po w=2 l=12
xr3       n2    th1   vss   sky130_fd_pr__res_high_po w=2 l=12

* ------------------------------------------------------------------ units 4 to 9
xr4       th1   n4    vss   sky130_fd_pr__res_high_po w=2 l=12
xr5       n4    n5    vss   sky130_fd_pr__res_high_po w=2 l=12
xr6       n5    n6    vss   sky130_fd_pr__res_high_po w=2 l=12
xr7       n6    n7    vss   sky130_fd_pr__res_high_po w=2 l=12
xr8       n7    n8    vss   sky130_fd_pr__res_high_po w=2 l=12
xr9       n8    th2   vss   sky130_fd_pr__res_high_po w=2 l=12

* ------------------------------------------------------------------ units 10 to 16
xr10      th2   n10   vss   sky130_fd_pr__res_high_po w=2 l=12
xr11      n10   n11   vss   sky130_fd_pr__res_high_po w=2 l=12
xr12      n11   n12   vss   sky130_fd_pr__res_high_po w=2 l=12
xr13      n12   n13   vss   sky130_fd_pr__res_high_po w=2 l=12
xr14      n13   n14   vss   sky130_fd_pr__res_high_po w=2 l=12
xr15      n14   n15   vss   sky130_fd_pr__res_high_po w=2 l=12
xr16      n15   th3   vss   sky130_fd_pr__res_high_po w=2 l=12

* ------------------------------------------------------------------ units 17 to 25
xr17      th3   n17   vss   sky130_fd_pr__res_high_po w=2 l=12
xr18      n17   n18   vss   sky130_fd_pr__res_high_po w=2 l=12
xr19      n18   n19   vss   sky130_fd_pr__res_high_po w=2 l=12
xr20      n19   n20   vss   sky130_fd_pr__res_high_po w=2 l=12
xr21      n20   n21   vss   sky130_fd_pr__res_high_po w=2 l=12
xr22      n21   n22   vss   sky130_fd_pr__res_high_po w=2 l=12
xr23      n22   n23   vss   sky130_fd_pr__res_high_po w=2 l=12
xr24      n23   n24   vss   sky130_fd_pr__res_high_po w=2 l=12
xr25      n24   th4   vss   sky130_fd_pr__res_high_po w=2 l=12

* ------------------------------------------------------------------ units 26 to 32
xr26      th4   n26   vss   sky130_fd_pr__res_high_po w=2 l=12
xr27      n26   n27   vss   sky130_fd_pr__res_high_po w=2 l=12
xr28      n27   n28   vss   sky130_fd_pr__res_high_po w=2 l=12
xr29      n28   n29   vss   sky130_fd_pr__res_high_po w=2 l=12
xr30      n29   n30   vss   sky130_fd_pr__res_high_po w=2 l=12
xr31      n30   n31   vss   sky130_fd_pr__res_high_po w=2 l=12
xr32      n31   vth_lo vss  sky130_fd_pr__res_high_po w=2 l=12
.ends thresholds
