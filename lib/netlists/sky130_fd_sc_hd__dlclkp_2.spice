* Generated file, do not edit: written by `cusp extract dlclkp_2` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dlclkp_2.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 22 transistors, the same devices as the kit's plain netlist; 88 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK a_957_369# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.08775 pd=0.92 as=0.09805 ps=0.98
X1 VGND CLK a_1041_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.09805 pd=0.98 as=0.0441 ps=0.63
X2 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X3 VGND a_643_307# a_652_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.11488 pd=1.03 as=0.06713 ps=0.745
X4 VGND a_957_369# GCLK VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.195 pd=1.9 as=0.08775 ps=0.92
X5 a_1041_47# a_643_307# a_957_369# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0441 pd=0.63 as=0.1092 ps=1.36
X6 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X7 a_397_119# GATE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.11712 pd=1.085 as=0.1302 ps=1.46
X8 a_477_413# a_27_47# a_397_119# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1192 pd=1.09 as=0.11712 ps=1.085
X9 a_643_307# a_477_413# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.169 pd=1.82 as=0.11488 ps=1.03
X10 GCLK a_957_369# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.135 pd=1.27 as=0.1506 ps=1.33
X11 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X12 VPWR CLK a_957_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1506 pd=1.33 as=0.2016 ps=1.27
X13 VPWR a_477_413# a_643_307# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.1506 pd=1.33 as=0.26 ps=2.52
X14 VPWR a_643_307# a_601_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0441 ps=0.63
X15 VPWR a_957_369# GCLK VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.3 pd=2.6 as=0.135 ps=1.27
X16 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X17 a_381_369# GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0968 pd=0.97 as=0.1664 ps=1.8
X18 a_477_413# a_193_47# a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0987 pd=0.89 as=0.0968 ps=0.97
X19 a_601_413# a_27_47# a_477_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0441 pd=0.63 as=0.0987 ps=0.89
X20 a_957_369# a_643_307# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.2016 pd=1.27 as=0.1506 ps=1.33
X21 a_652_47# a_193_47# a_477_413# VNB sky130_fd_pr__special_nfet_01v8 w=390000u l=150000u ad=0.06713 pd=0.745 as=0.1192 ps=1.09
C0 CLK GATE 0.04084f
C1 CLK GCLK 0.00427f
C2 CLK VGND 0.25924f
C3 CLK VNB 0.29035f
C4 CLK VPB 0.16009f
C5 CLK VPWR 0.20602f
C6 CLK a_1041_47# 0.00136f
C7 CLK a_193_47# 0.07794f
C8 CLK a_27_47# 0.23958f
C9 CLK a_381_369# 0.00191f
C10 CLK a_397_119# 0.00159f
C11 CLK a_477_413# 0.06211f
C12 CLK a_601_413# 0
C13 CLK a_643_307# 0.1423f
C14 CLK a_652_47# 0.00112f
C15 CLK a_957_369# 0.18041f
C16 GATE GCLK 0
C17 GATE VGND 0.10898f
C18 GATE VNB 0.07311f
C19 GATE VPB 0.07405f
C20 GATE VPWR 0.01784f
C21 GATE a_193_47# 0.19516f
C22 GATE a_27_47# 0.06864f
C23 GATE a_381_369# 0
C24 GATE a_397_119# 0.0106f
C25 GATE a_477_413# 0.01533f
C26 GATE a_643_307# 0
C27 GATE a_652_47# 0
C28 GATE a_957_369# 0
C29 GCLK VGND 0.11789f
C30 GCLK VNB 0.02367f
C31 GCLK VPB 0.00543f
C32 GCLK VPWR 0.15038f
C33 GCLK a_1041_47# 0
C34 GCLK a_193_47# 0
C35 GCLK a_27_47# 0
C36 GCLK a_643_307# 0
C37 GCLK a_957_369# 0.1606f
C38 VGND VNB 0.80045f
C39 VGND VPB 0.00866f
C40 VGND VPWR 0.04998f
C41 VGND a_1041_47# 0.00575f
C42 VGND a_193_47# 0.13452f
C43 VGND a_27_47# 0.16093f
C44 VGND a_397_119# 0.00394f
C45 VGND a_477_413# 0.14396f
C46 VGND a_643_307# 0.09827f
C47 VGND a_652_47# 0.00423f
C48 VGND a_957_369# 0.13189f
C49 VNB VPB 1.39235f
C50 VNB VPWR 0.64347f
C51 VNB a_193_47# 0.11537f
C52 VNB a_27_47# 0.47462f
C53 VNB a_477_413# 0.08902f
C54 VNB a_643_307# 0.22229f
C55 VNB a_957_369# 0.15807f
C56 VPB VPWR 0.18432f
C57 VPB a_193_47# 0.11349f
C58 VPB a_27_47# 0.16192f
C59 VPB a_477_413# 0.05528f
C60 VPB a_643_307# 0.19426f
C61 VPB a_957_369# 0.07765f
C62 VPWR a_193_47# 0.17204f
C63 VPWR a_27_47# 0.11888f
C64 VPWR a_381_369# 0.00959f
C65 VPWR a_477_413# 0.13562f
C66 VPWR a_601_413# 0.00133f
C67 VPWR a_643_307# 0.19843f
C68 VPWR a_957_369# 0.19076f
C69 a_1041_47# a_643_307# 0
C70 a_1041_47# a_957_369# 0.00473f
C71 a_193_47# a_27_47# 0.27007f
C72 a_193_47# a_381_369# 0.00772f
C73 a_193_47# a_397_119# 0.00167f
C74 a_193_47# a_477_413# 0.14134f
C75 a_193_47# a_601_413# 0
C76 a_193_47# a_643_307# 0.02674f
C77 a_193_47# a_957_369# 0
C78 a_27_47# a_477_413# 0.0272f
C79 a_27_47# a_643_307# 0.06157f
C80 a_27_47# a_957_369# 0
C81 a_381_369# a_477_413# 0.00248f
C82 a_397_119# a_477_413# 0.0011f
C83 a_477_413# a_601_413# 0.00464f
C84 a_477_413# a_643_307# 0.29947f
C85 a_477_413# a_652_47# 0.00693f
C86 a_477_413# a_957_369# 0
C87 a_643_307# a_957_369# 0.08763f
.ends
