* kontrip_sensor with its PUMP_EN inverter limited from the I_ref mirror, for doc/runs/pump_en_edge.sp
.subckt kontrip_sensor_limited VSTORE VREF PUMP_EN VSS
XMS5 n4 n4 VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
XMS4 n3 n3 n4 n4 sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
XMS3 tap tap n3 n3 sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
XMS2 n1 n1 tap tap sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
XMS1 VSS VSS n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
XMR1 tap VSTORE gate_div VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20.0 ad=0.2436 as=0.2436 pd=2.0 ps=2.0
XMREF1_1 pb VREF mref1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF1_2 mref1_1 VREF mref1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF1_3 mref1_2 VREF mref1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF1_4 mref1_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF2_1 pb VREF mref2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF2_2 mref2_1 VREF mref2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF2_3 mref2_2 VREF mref2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF2_4 mref2_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF3_1 pb VREF mref3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF3_2 mref3_1 VREF mref3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF3_3 mref3_2 VREF mref3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF3_4 mref3_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF4_1 pb VREF mref4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF4_2 mref4_1 VREF mref4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF4_3 mref4_2 VREF mref4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF4_4 mref4_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF5_1 pb VREF mref5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF5_2 mref5_1 VREF mref5_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF5_3 mref5_2 VREF mref5_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF5_4 mref5_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF6_1 pb VREF mref6_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF6_2 mref6_1 VREF mref6_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF6_3 mref6_2 VREF mref6_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF6_4 mref6_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF7_1 pb VREF mref7_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF7_2 mref7_1 VREF mref7_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF7_3 mref7_2 VREF mref7_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF7_4 mref7_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF8_1 pb VREF mref8_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF8_2 mref8_1 VREF mref8_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF8_3 mref8_2 VREF mref8_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMREF8_4 mref8_3 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV1_1 x gate_div mdiv1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV1_2 mdiv1_1 gate_div mdiv1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV1_3 mdiv1_2 gate_div mdiv1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV1_4 mdiv1_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV2_1 x gate_div mdiv2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV2_2 mdiv2_1 gate_div mdiv2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV2_3 mdiv2_2 gate_div mdiv2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV2_4 mdiv2_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV3_1 x gate_div mdiv3_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV3_2 mdiv3_1 gate_div mdiv3_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV3_3 mdiv3_2 gate_div mdiv3_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV3_4 mdiv3_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV4_1 x gate_div mdiv4_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV4_2 mdiv4_1 gate_div mdiv4_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV4_3 mdiv4_2 gate_div mdiv4_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV4_4 mdiv4_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV5_1 x gate_div mdiv5_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV5_2 mdiv5_1 gate_div mdiv5_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV5_3 mdiv5_2 gate_div mdiv5_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV5_4 mdiv5_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV6_1 x gate_div mdiv6_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV6_2 mdiv6_1 gate_div mdiv6_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV6_3 mdiv6_2 gate_div mdiv6_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV6_4 mdiv6_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV7_1 x gate_div mdiv7_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV7_2 mdiv7_1 gate_div mdiv7_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV7_3 mdiv7_2 gate_div mdiv7_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV7_4 mdiv7_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV8_1 x gate_div mdiv8_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV8_2 mdiv8_1 gate_div mdiv8_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV8_3 mdiv8_2 gate_div mdiv8_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMDIV8_4 mdiv8_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMH_1 hs gate_div mh_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMH_2 mh_1 gate_div mh_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMH_3 mh_2 gate_div mh_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMH_4 mh_3 gate_div VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.455 l=20.0 ad=0.2639 as=0.2639 pd=2.07 ps=2.07
XMSW x en_b hs VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.2436 as=0.2436 pd=2.0 ps=2.0
XMPD pb pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMPM x pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMPL a1 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0 ad=5.8 as=5.8 pd=21.16 ps=21.16
XMP1 en_b x a1 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.2436 as=0.2436 pd=2.0 ps=2.0
XMN1 en_b x b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.2436 as=0.2436 pd=2.0 ps=2.0
XMNL b1 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20.0 ad=0.2436 as=0.2436 pd=2.0 ps=2.0
XMPL2 a2 pb VSTORE VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0
XMP2 PUMP_EN en_b a2 VSTORE sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMN2 PUMP_EN en_b b2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMNL2 b2 VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20.0
XCT1 tap VSTORE sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
XCT2 tap VSTORE sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
XCT3 tap VSTORE sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
XCB1 tap VSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCB2 tap VSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCB3 tap VSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61
XCL1 gate_div VSS sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86
XCL2 gate_div VSS sky130_fd_pr__cap_mim_m3_1 w=24.86 l=24.86
.ends kontrip_sensor_limited
