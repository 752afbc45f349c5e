* gpiov2_pad: the pad cell with its static pins held as the architecture gives them
Vvccd vccd 0 {vccd}
Vvddio vddio 0 {vddio}
Vdm2 dm2 0 {dm2}
Vdm1 dm1 0 {dm1}
Vdm0 dm0 0 {dm0}
Vslow slow 0 {slow}
Voe_n oe_n 0 {oe_n}
Vout out 0 {out}
* pins in subcircuit order: AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0]
* ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL
* IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD
* VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
Xpad amuxbus_a amuxbus_b 0 0 0 dm2 dm1 dm0
+ vddio vddio vddio vccd 0 vddio 0 0
+ in in_h 0 oe_n out pad pad_a_esd_0_h pad_a_esd_1_h pad_a_noesd_h slow tie_hi_esd tie_lo_esd
+ vccd vccd vddio vddio vddio 0 0 0 0 vddio 0
+ sky130_fd_io__top_gpiov2
