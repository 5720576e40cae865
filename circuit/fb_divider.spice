* ----------------------------------------------------------------------------
* fb_divider.spice      feedback and window-sense divider
* ----------------------------------------------------------------------------
* Twenty equal high-po units from vout to vss. Taps count units from vss:
* vfb at 16, sense_lo at 15, sense_hi at 12.

.subckt fb_divider vout vss vfb sense_lo sense_hi

* 12.5 kohm units (6 uA at 1.5 V), 1 um wide for matching
XR20 vout t19     vss sky130_fd_pr__res_high_po w=1 l=37
XR19 t19  t18     vss sky130_fd_pr__res_high_po w=1 l=37
XR18 t18  t17     vss sky130_fd_pr__res_high_po w=1 l=37
XR17 t17  vfb     vss sky130_fd_pr__res_high_po w=1 l=37
XR16 vfb  sense_lo vss sky130_fd_pr__res_high_po w=1 l=37
XR15 sense_lo t14 vss sky130_fd_pr__res_high_po w=1 l=37
XR14 t14  t13     vss sky130_fd_pr__res_high_po w=1 l=37
XR13 t13  sense_hi vss sky130_fd_pr__res_high_po w=1 l=37
XR12 sense_hi t11 vss sky130_fd_pr__res_high_po w=1 l=37
XR11 t11  t10     vss sky130_fd_pr__res_high_po w=1 l=37
XR10 t10  t9      vss sky130_fd_pr__res_high_po w=1 l=37
XR9  t9   t8      vss sky130_fd_pr__res_high_po w=1 l=37
XR8  t8   t7      vss sky130_fd_pr__res_high_po w=1 l=37
XR7  t7   t6      vss sky130_fd_pr__res_high_po w=1 l=37
XR6  t6   t5      vss sky130_fd_pr__res_high_po w=1 l=37
XR5  t5   t4      vss sky130_fd_pr__res_high_po w=1 l=37
XR4  t4   t3      vss sky130_fd_pr__res_high_po w=1 l=37
XR3  t3   t2      vss sky130_fd_pr__res_high_po w=1 l=37
XR2  t2   t1      vss sky130_fd_pr__res_high_po w=1 l=37
XR1  t1   vss     vss sky130_fd_pr__res_high_po w=1 l=37

* feed-forward capacitor: the taps follow vout above the pole that the
* divider makes with the error amplifier's input pair (near 16 MHz)
XCFF vout vfb sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends fb_divider
