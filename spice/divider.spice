* divider: res_xhigh_po string of 25 equal units tapped 4 units up, capacitive compensation with series MIM stacks
.subckt divider vout tap vss

* STRING
* 508 kOhm a unit at w 0.35, 12.7 MOhm in all (0.6 uA at 7.5 V), tap at 4/25 so vref 1.2 V trips at 7.5 V.
* Long units keep the matching area of a 50-unit string and halve the behavioural bodies that ngspice evaluates.
xrb1 tap b1 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrb4 b3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt1 tap t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt8 t7 t8 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt9 t8 t9 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt10 t9 t10 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt11 t10 t11 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt12 t11 t12 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt13 t12 t13 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt14 t13 t14 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt15 t14 t15 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt16 t15 t16 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt17 t16 t17 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt18 t17 t18 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt19 t18 t19 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt20 t19 t20 vss sky130_fd_pr__res_xhigh_po_0p35 l=69
xrt21 t20 vout vss sky130_fd_pr__res_xhigh_po_0p35 l=69

* COMPENSATION
* Sized against the loaded tap: Ctop / (Cbot + Ceq) = 4/21 with Ceq near 0.2 pF (tap load plus string body).
* A small Ceq leaves the tap slightly ahead of vout on fast ramps, so the first trip comes early, never late.
* The stack midpoint sits on string node t10, which gives it a DC path. The DC split is then 11/21 of the
* top voltage on the upper capacitor, 4.3 V at 8.1 V.
xct1 vout t10 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ;* 0.5 pF, two in series so each plate pair stays under 5 V
xct2 t10 tap sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb tap vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* 1.0 pF
.ends
