* Generated file, do not edit: written by `cusp extract sdfxtp_2` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__sdfxtp_2.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 34 transistors, the same devices as the kit's plain netlist; 136 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__sdfxtp_2 CLK D SCD SCE VGND VNB VPB VPWR Q
X0 Q a_1526_315# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.08775 pd=0.92 as=0.09912 ps=0.955
X1 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X2 VGND SCD a_660_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1302 pd=1.46 as=0.0483 ps=0.65
X3 VGND SCE a_299_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.07455 pd=0.775 as=0.1176 ps=1.4
X4 VGND a_1098_183# a_1036_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1493 pd=1.22 as=0.0687 ps=0.76
X5 VGND a_1355_413# a_1526_315# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.09912 pd=0.955 as=0.169 ps=1.82
X6 VGND a_1526_315# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.17875 pd=1.85 as=0.08775 ps=0.92
X7 VGND a_1526_315# a_1484_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.066 ps=0.745
X8 a_1098_183# a_939_413# VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u ad=0.0989 pd=0.995 as=0.1493 ps=1.22
X9 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X10 a_486_47# a_299_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0504 pd=0.66 as=0.07455 ps=0.775
X11 a_559_369# D a_486_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0693 pd=0.75 as=0.0504 ps=0.66
X12 a_660_47# SCE a_559_369# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0483 pd=0.65 as=0.0693 ps=0.75
X13 Q a_1526_315# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.135 pd=1.27 as=0.1525 ps=1.305
X14 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X15 VPWR SCD a_643_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1824 pd=1.85 as=0.1008 ps=0.955
X16 VPWR SCE a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.088 pd=0.915 as=0.1664 ps=1.8
X17 VPWR a_1098_183# a_1032_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.17887 pd=1.26 as=0.0693 ps=0.75
X18 VPWR a_1355_413# a_1526_315# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.1525 pd=1.305 as=0.26 ps=2.52
X19 VPWR a_1526_315# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.275 pd=2.55 as=0.135 ps=1.27
X20 VPWR a_1526_315# a_1439_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1575 pd=1.59 as=0.09135 ps=0.855
X21 a_1032_413# a_27_47# a_939_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0693 pd=0.75 as=0.06615 ps=0.735
X22 a_1098_183# a_939_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u ad=0.1095 pd=1.075 as=0.17887 ps=1.26
X23 a_1355_413# a_27_47# a_1098_183# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1095 ps=1.075
X24 a_1439_413# a_193_47# a_1355_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.09135 pd=0.855 as=0.0567 ps=0.69
X25 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X26 a_467_369# SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0992 pd=0.95 as=0.088 ps=0.915
X27 a_559_369# D a_467_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.0992 ps=0.95
X28 a_643_369# a_299_47# a_559_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1008 pd=0.955 as=0.0864 ps=0.91
X29 a_939_413# a_193_47# a_559_369# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.06615 pd=0.735 as=0.1302 ps=1.46
X30 a_1036_47# a_193_47# a_939_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0687 pd=0.76 as=0.0594 ps=0.69
X31 a_1355_413# a_193_47# a_1098_183# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0657 pd=0.725 as=0.0989 ps=0.995
X32 a_1484_47# a_27_47# a_1355_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.066 pd=0.745 as=0.0657 ps=0.725
X33 a_939_413# a_27_47# a_559_369# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0594 pd=0.69 as=0.1008 ps=1.28
C0 CLK VGND 0.01932f
C1 CLK VNB 0.16218f
C2 CLK VPB 0.07016f
C3 CLK VPWR 0.01941f
C4 CLK a_193_47# 0.00228f
C5 CLK a_27_47# 0.21754f
C6 D SCD 0.00611f
C7 D SCE 0.10487f
C8 D VGND 0.00939f
C9 D VNB 0.0677f
C10 D VPB 0.05508f
C11 D VPWR 0.00801f
C12 D a_193_47# 0.0097f
C13 D a_27_47# 0.01161f
C14 D a_299_47# 0.17765f
C15 D a_467_369# 0
C16 D a_559_369# 0.00733f
C17 Q VGND 0.12854f
C18 Q VNB 0.02014f
C19 Q VPB 0.00513f
C20 Q VPWR 0.18976f
C21 Q a_1355_413# 0.00173f
C22 Q a_1526_315# 0.11277f
C23 Q a_193_47# 0
C24 Q a_27_47# 0
C25 SCD SCE 0.0472f
C26 SCD VGND 0.01105f
C27 SCD VNB 0.08921f
C28 SCD VPB 0.06787f
C29 SCD VPWR 0.01187f
C30 SCD a_193_47# 0.02658f
C31 SCD a_27_47# 0.03747f
C32 SCD a_299_47# 0.06554f
C33 SCD a_559_369# 0.16119f
C34 SCE VGND 0.11082f
C35 SCE VNB 0.17304f
C36 SCE VPB 0.10983f
C37 SCE VPWR 0.02602f
C38 SCE a_193_47# 0.06858f
C39 SCE a_27_47# 0.042f
C40 SCE a_299_47# 0.35263f
C41 SCE a_486_47# 0.00527f
C42 SCE a_559_369# 0.09131f
C43 SCE a_660_47# 0
C44 VGND VNB 1.1283f
C45 VGND VPB 0.0142f
C46 VGND VPWR 0.0916f
C47 VGND a_1036_47# 0.00484f
C48 VGND a_1098_183# 0.12588f
C49 VGND a_1355_413# 0.12452f
C50 VGND a_1439_413# 0
C51 VGND a_1484_47# 0.00861f
C52 VGND a_1526_315# 0.17896f
C53 VGND a_193_47# 0.42502f
C54 VGND a_27_47# 0.12308f
C55 VGND a_299_47# 0.07155f
C56 VGND a_486_47# 0.00251f
C57 VGND a_559_369# 0.18478f
C58 VGND a_660_47# 0.00127f
C59 VGND a_939_413# 0.09484f
C60 VNB VPB 2.0223f
C61 VNB VPWR 0.90578f
C62 VNB a_1098_183# 0.11213f
C63 VNB a_1355_413# 0.12193f
C64 VNB a_1526_315# 0.2363f
C65 VNB a_193_47# 0.21098f
C66 VNB a_27_47# 0.37868f
C67 VNB a_299_47# 0.09814f
C68 VNB a_559_369# 0.03451f
C69 VNB a_939_413# 0.09952f
C70 VPB VPWR 0.26324f
C71 VPB a_1098_183# 0.0766f
C72 VPB a_1355_413# 0.07483f
C73 VPB a_1526_315# 0.18635f
C74 VPB a_193_47# 0.16222f
C75 VPB a_27_47# 0.29498f
C76 VPB a_299_47# 0.09036f
C77 VPB a_559_369# 0.03401f
C78 VPB a_939_413# 0.07974f
C79 VPWR a_1032_413# 0.00375f
C80 VPWR a_1098_183# 0.10278f
C81 VPWR a_1355_413# 0.11785f
C82 VPWR a_1439_413# 0.00539f
C83 VPWR a_1484_47# 0
C84 VPWR a_1526_315# 0.25208f
C85 VPWR a_193_47# 0.08829f
C86 VPWR a_27_47# 0.51662f
C87 VPWR a_299_47# 0.12495f
C88 VPWR a_467_369# 0.00805f
C89 VPWR a_559_369# 0.20277f
C90 VPWR a_643_369# 0.00291f
C91 VPWR a_939_413# 0.17768f
C92 a_1032_413# a_27_47# 0.00242f
C93 a_1032_413# a_559_369# 0.00109f
C94 a_1032_413# a_939_413# 0.00701f
C95 a_1036_47# a_1098_183# 0
C96 a_1036_47# a_193_47# 0.00113f
C97 a_1036_47# a_27_47# 0
C98 a_1036_47# a_559_369# 0
C99 a_1036_47# a_939_413# 0.00637f
C100 a_1098_183# a_1355_413# 0.03641f
C101 a_1098_183# a_1439_413# 0.00133f
C102 a_1098_183# a_1526_315# 0
C103 a_1098_183# a_193_47# 0.13247f
C104 a_1098_183# a_27_47# 0.16851f
C105 a_1098_183# a_559_369# 0
C106 a_1098_183# a_939_413# 0.24864f
C107 a_1355_413# a_1439_413# 0.00895f
C108 a_1355_413# a_1484_47# 0.00586f
C109 a_1355_413# a_1526_315# 0.29066f
C110 a_1355_413# a_193_47# 0.15736f
C111 a_1355_413# a_27_47# 0.03737f
C112 a_1439_413# a_193_47# 0
C113 a_1484_47# a_1526_315# 0
C114 a_1526_315# a_193_47# 0.03012f
C115 a_1526_315# a_27_47# 0.04881f
C116 a_193_47# a_27_47# 0.81289f
C117 a_193_47# a_299_47# 0.20442f
C118 a_193_47# a_486_47# 0
C119 a_193_47# a_559_369# 0.15912f
C120 a_193_47# a_660_47# 0
C121 a_193_47# a_939_413# 0.15672f
C122 a_27_47# a_299_47# 0.08629f
C123 a_27_47# a_467_369# 0.00235f
C124 a_27_47# a_559_369# 0.06253f
C125 a_27_47# a_643_369# 0.00201f
C126 a_27_47# a_939_413# 0.17882f
C127 a_299_47# a_467_369# 0.00877f
C128 a_299_47# a_486_47# 0
C129 a_299_47# a_559_369# 0.08745f
C130 a_299_47# a_643_369# 0.00227f
C131 a_467_369# a_559_369# 0.00236f
C132 a_486_47# a_559_369# 0
C133 a_559_369# a_643_369# 0.01103f
C134 a_559_369# a_660_47# 0.00546f
C135 a_559_369# a_939_413# 0.03599f
.ends
