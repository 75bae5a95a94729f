* divider: res_xhigh_po string of 50 equal units tapped 8 units up, capacitive compensation with series MIM stacks
.subckt divider vout tap vss

* STRING
* 254 kOhm a unit at w 0.35, 12.7 MOhm in all (0.6 uA at 7.5 V), tap at 8/50 so vref 1.2 V trips at 7.5 V
xrb1 tap b1 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb2 b1 b2 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb3 b2 b3 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb4 b3 b4 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb5 b4 b5 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb6 b5 b6 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb7 b6 b7 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrb8 b7 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt1 tap t1 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt2 t1 t2 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt3 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt4 t3 t4 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt5 t4 t5 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt6 t5 t6 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt7 t6 t7 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt8 t7 t8 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt9 t8 t9 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt10 t9 t10 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt11 t10 t11 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt12 t11 t12 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt13 t12 t13 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt14 t13 t14 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt15 t14 t15 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt16 t15 t16 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt17 t16 t17 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt18 t17 t18 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt19 t18 t19 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt20 t19 t20 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt21 t20 t21 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt22 t21 t22 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt23 t22 t23 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt24 t23 t24 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt25 t24 t25 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt26 t25 t26 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt27 t26 t27 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt28 t27 t28 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt29 t28 t29 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt30 t29 t30 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt31 t30 t31 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt32 t31 t32 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt33 t32 t33 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt34 t33 t34 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt35 t34 t35 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt36 t35 t36 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt37 t36 t37 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt38 t37 t38 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt39 t38 t39 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt40 t39 t40 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt41 t40 t41 vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5
xrt42 t41 vout vss sky130_fd_pr__res_xhigh_po_0p35 l=34.5

* COMPENSATION
* Sized against the loaded tap: Ctop / (Cbot + Ceq) = 8/42 with Ceq near 0.2 pF (tap load plus string body).
* A small Ceq leaves the tap slightly ahead of vout on fast ramps, so the first trip comes early, never late.
* The stack midpoint sits on string node t21, its resistive twin, so it has a DC path and splits the voltage evenly.
xct1 vout t21 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ;* 0.5 pF, two in series so each plate pair sees under 4.1 V at 8.1 V
xct2 t21 tap sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcb tap vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ;* 1.0 pF
.ends
