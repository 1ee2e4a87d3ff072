* Generated file, do not edit: written by `cusp extract edfxtp_1` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__edfxtp_1.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 34 transistors, the same devices as the kit's plain netlist; 154 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
X0 Q a_1591_413# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.182 pd=1.86 as=0.10025 ps=0.985
X1 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X2 VGND DE a_381_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0441 ps=0.63
X3 VGND DE a_423_343# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0609 pd=0.71 as=0.1092 ps=1.36
X4 VGND a_1150_159# a_1101_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.12095 pd=1.085 as=0.0759 ps=0.8
X5 VGND a_1591_413# a_791_264# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.10025 pd=0.985 as=0.1092 ps=1.36
X6 VGND a_791_264# a_1717_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.066 ps=0.745
X7 a_1150_159# a_986_413# VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u ad=0.1664 pd=1.8 as=0.12095 ps=1.085
X8 a_1514_47# a_1150_159# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0678 pd=0.755 as=0.1092 ps=1.36
X9 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X10 a_299_47# a_791_264# a_729_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1446 pd=1.18 as=0.0756 ps=0.78
X11 a_381_47# D a_299_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0441 pd=0.63 as=0.1092 ps=1.36
X12 a_729_47# a_423_343# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0756 pd=0.78 as=0.0609 ps=0.71
X13 Q a_1591_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.28 pd=2.56 as=0.154 ps=1.335
X14 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X15 VPWR DE a_423_343# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0928 pd=0.93 as=0.1664 ps=1.8
X16 VPWR a_1150_159# a_1077_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.17887 pd=1.26 as=0.07665 ps=0.785
X17 VPWR a_1591_413# a_791_264# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.154 pd=1.335 as=0.1728 ps=1.82
X18 VPWR a_423_343# a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0672 ps=0.85
X19 VPWR a_791_264# a_1675_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1113 pd=1.37 as=0.0882 ps=0.84
X20 a_1077_413# a_27_47# a_986_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.07665 pd=0.785 as=0.06405 ps=0.725
X21 a_1150_159# a_986_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u ad=0.195 pd=2.02 as=0.17887 ps=1.26
X22 a_1500_413# a_1150_159# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.06405 pd=0.725 as=0.1092 ps=1.36
X23 a_1591_413# a_27_47# a_1500_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.06405 ps=0.725
X24 a_1675_413# a_193_47# a_1591_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0882 pd=0.84 as=0.0567 ps=0.69
X25 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X26 a_299_47# a_791_264# a_729_369# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.15985 pd=1.265 as=0.1152 ps=1
X27 a_381_369# D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0672 pd=0.85 as=0.1664 ps=1.8
X28 a_729_369# DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1152 pd=1 as=0.0928 ps=0.93
X29 a_986_413# a_193_47# a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.06405 pd=0.725 as=0.15985 ps=1.265
X30 a_1101_47# a_193_47# a_986_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0759 pd=0.8 as=0.0522 ps=0.65
X31 a_1591_413# a_193_47# a_1514_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0684 pd=0.74 as=0.0678 ps=0.755
X32 a_1717_47# a_27_47# a_1591_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.066 pd=0.745 as=0.0684 ps=0.74
X33 a_986_413# a_27_47# a_299_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0522 pd=0.65 as=0.1446 ps=1.18
C0 CLK VGND 0.0193f
C1 CLK VNB 0.16197f
C2 CLK VPB 0.06964f
C3 CLK VPWR 0.01926f
C4 CLK a_193_47# 0.00366f
C5 CLK a_27_47# 0.21789f
C6 CLK a_299_47# 0
C7 CLK a_791_264# 0
C8 D DE 0.09935f
C9 D VGND 0.01449f
C10 D VNB 0.0883f
C11 D VPB 0.06918f
C12 D VPWR 0.01674f
C13 D a_193_47# 0.02534f
C14 D a_27_47# 0.03815f
C15 D a_299_47# 0.12798f
C16 D a_381_369# 0
C17 D a_381_47# 0
C18 D a_423_343# 0.05026f
C19 D a_791_264# 0
C20 DE VGND 0.05912f
C21 DE VNB 0.21651f
C22 DE VPB 0.11445f
C23 DE VPWR 0.05105f
C24 DE a_193_47# 0.02144f
C25 DE a_27_47# 0.00862f
C26 DE a_299_47# 0.02529f
C27 DE a_381_369# 0
C28 DE a_381_47# 0
C29 DE a_423_343# 0.22716f
C30 DE a_791_264# 0.03783f
C31 Q VGND 0.09226f
C32 Q VNB 0.08406f
C33 Q VPB 0.01389f
C34 Q VPWR 0.12268f
C35 Q a_1591_413# 0.03612f
C36 Q a_193_47# 0
C37 Q a_27_47# 0
C38 Q a_299_47# 0
C39 Q a_791_264# 0.02205f
C40 VGND VNB 1.20505f
C41 VGND VPB 0.01985f
C42 VGND VPWR 0.06244f
C43 VGND a_1101_47# 0.00618f
C44 VGND a_1150_159# 0.19809f
C45 VGND a_1500_413# 0
C46 VGND a_1514_47# 0.00994f
C47 VGND a_1591_413# 0.18254f
C48 VGND a_1717_47# 0.00505f
C49 VGND a_193_47# 0.06655f
C50 VGND a_27_47# 0.13175f
C51 VGND a_299_47# 0.49246f
C52 VGND a_381_369# 0
C53 VGND a_381_47# 0.00476f
C54 VGND a_423_343# 0.12321f
C55 VGND a_729_369# 0
C56 VGND a_729_47# 0.0089f
C57 VGND a_791_264# 0.4889f
C58 VGND a_986_413# 0.11371f
C59 VNB VPB 2.19949f
C60 VNB VPWR 0.94024f
C61 VNB a_1150_159# 0.21724f
C62 VNB a_1591_413# 0.24592f
C63 VNB a_193_47# 0.2154f
C64 VNB a_27_47# 0.34373f
C65 VNB a_299_47# 0.05017f
C66 VNB a_423_343# 0.10074f
C67 VNB a_791_264# 0.21548f
C68 VNB a_986_413# 0.0989f
C69 VPB VPWR 0.29878f
C70 VPB a_1150_159# 0.17648f
C71 VPB a_1591_413# 0.14753f
C72 VPB a_193_47# 0.2063f
C73 VPB a_27_47# 0.26822f
C74 VPB a_299_47# 0.03417f
C75 VPB a_423_343# 0.10893f
C76 VPB a_791_264# 0.19984f
C77 VPB a_986_413# 0.08816f
C78 VPWR a_1077_413# 0.0036f
C79 VPWR a_1150_159# 0.16587f
C80 VPWR a_1500_413# 0.0094f
C81 VPWR a_1514_47# 0
C82 VPWR a_1591_413# 0.16992f
C83 VPWR a_1675_413# 0.00532f
C84 VPWR a_193_47# 0.10118f
C85 VPWR a_27_47# 0.61839f
C86 VPWR a_299_47# 0.15041f
C87 VPWR a_381_369# 0.00902f
C88 VPWR a_381_47# 0
C89 VPWR a_423_343# 0.1773f
C90 VPWR a_729_369# 0.01529f
C91 VPWR a_729_47# 0
C92 VPWR a_791_264# 0.25909f
C93 VPWR a_986_413# 0.1844f
C94 a_1077_413# a_27_47# 0.00214f
C95 a_1077_413# a_299_47# 0
C96 a_1077_413# a_986_413# 0.00801f
C97 a_1101_47# a_1150_159# 0
C98 a_1101_47# a_27_47# 0
C99 a_1101_47# a_299_47# 0
C100 a_1101_47# a_791_264# 0.00153f
C101 a_1101_47# a_986_413# 0.00737f
C102 a_1150_159# a_1500_413# 0
C103 a_1150_159# a_1514_47# 0
C104 a_1150_159# a_1591_413# 0.00507f
C105 a_1150_159# a_1675_413# 0
C106 a_1150_159# a_193_47# 0.15127f
C107 a_1150_159# a_27_47# 0.16176f
C108 a_1150_159# a_299_47# 0
C109 a_1150_159# a_791_264# 0.08171f
C110 a_1150_159# a_986_413# 0.27052f
C111 a_1500_413# a_1591_413# 0.00208f
C112 a_1500_413# a_27_47# 0.00239f
C113 a_1514_47# a_1591_413# 0.00247f
C114 a_1514_47# a_27_47# 0
C115 a_1514_47# a_299_47# 0
C116 a_1514_47# a_791_264# 0.00234f
C117 a_1591_413# a_1675_413# 0.00872f
C118 a_1591_413# a_1717_47# 0.00647f
C119 a_1591_413# a_193_47# 0.19604f
C120 a_1591_413# a_27_47# 0.03358f
C121 a_1591_413# a_299_47# 0
C122 a_1591_413# a_791_264# 0.32465f
C123 a_1675_413# a_193_47# 0
C124 a_1675_413# a_791_264# 0
C125 a_1717_47# a_299_47# 0
C126 a_1717_47# a_791_264# 0.0012f
C127 a_193_47# a_27_47# 1.3301f
C128 a_193_47# a_299_47# 0.35872f
C129 a_193_47# a_381_47# 0
C130 a_193_47# a_423_343# 0.05435f
C131 a_193_47# a_729_47# 0
C132 a_193_47# a_791_264# 0.38634f
C133 a_193_47# a_986_413# 0.06843f
C134 a_27_47# a_299_47# 0.0939f
C135 a_27_47# a_381_369# 0.00282f
C136 a_27_47# a_423_343# 0.03638f
C137 a_27_47# a_729_369# 0.00481f
C138 a_27_47# a_791_264# 0.09784f
C139 a_27_47# a_986_413# 0.22239f
C140 a_299_47# a_381_369# 0.00376f
C141 a_299_47# a_381_47# 0.00472f
C142 a_299_47# a_423_343# 0.05656f
C143 a_299_47# a_729_369# 0.00622f
C144 a_299_47# a_729_47# 0.0081f
C145 a_299_47# a_791_264# 0.21269f
C146 a_299_47# a_986_413# 0.03618f
C147 a_381_369# a_423_343# 0
C148 a_381_47# a_423_343# 0
C149 a_423_343# a_729_47# 0
C150 a_423_343# a_791_264# 0.08685f
C151 a_729_369# a_791_264# 0.00301f
C152 a_729_47# a_791_264# 0.00262f
C153 a_791_264# a_986_413# 0.03344f
.ends
