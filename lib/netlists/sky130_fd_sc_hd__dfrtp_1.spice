* Generated file, do not edit: written by `cusp extract dfrtp_1` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfrtp_1.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 28 transistors, the same devices as the kit's plain netlist; 118 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.169 pd=1.82 as=0.2087 ps=2.02
X1 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X2 VGND RESET_B a_805_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1346 pd=1.15 as=0.0441 ps=0.63
X3 VGND a_1283_21# a_1217_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.12495 pd=1.015 as=0.0669 ps=0.75
X4 a_1283_21# a_1108_47# a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.06405 ps=0.725
X5 a_1462_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.06405 pd=0.725 as=0.12495 ps=1.015
X6 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X7 a_448_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.066 pd=0.745 as=0.2205 ps=1.89
X8 a_761_289# a_543_47# VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u ad=0.0999 pd=0.985 as=0.1346 ps=1.15
X9 a_805_47# a_761_289# a_639_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0441 pd=0.63 as=0.1401 ps=1.1
X10 Q a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.26 pd=2.52 as=0.3012 ps=2.66
X11 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X12 VPWR a_1108_47# a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1134 pd=1.38 as=0.0567 ps=0.69
X13 VPWR a_1283_21# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0819 pd=0.81 as=0.0567 ps=0.69
X14 VPWR a_761_289# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.07035 pd=0.755 as=0.1155 ps=0.97
X15 a_1108_47# a_27_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0588 pd=0.7 as=0.12915 ps=1.185
X16 a_1270_413# a_193_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.0588 ps=0.7
X17 a_1283_21# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.0819 ps=0.81
X18 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X19 a_448_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0651 pd=0.73 as=0.1092 ps=1.36
X20 a_543_47# a_193_47# a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.07245 pd=0.765 as=0.0651 ps=0.73
X21 a_651_413# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1092 pd=1.36 as=0.07035 ps=0.755
X22 a_651_413# a_27_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1155 pd=0.97 as=0.07245 ps=0.765
X23 a_761_289# a_543_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u ad=0.12915 pd=1.185 as=0.2184 ps=2.2
X24 a_1108_47# a_193_47# a_761_289# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0711 pd=0.755 as=0.0999 ps=0.985
X25 a_1217_47# a_27_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0669 pd=0.75 as=0.0711 ps=0.755
X26 a_543_47# a_27_47# a_448_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0594 pd=0.69 as=0.066 ps=0.745
X27 a_639_47# a_193_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.1401 pd=1.1 as=0.0594 ps=0.69
C0 CLK RESET_B 0
C1 CLK VGND 0.01721f
C2 CLK VNB 0.16209f
C3 CLK VPB 0.06934f
C4 CLK VPWR 0.01741f
C5 CLK a_193_47# 0.00175f
C6 CLK a_27_47# 0.23695f
C7 D RESET_B 0
C8 D VGND 0.05254f
C9 D VNB 0.12618f
C10 D VPB 0.13812f
C11 D VPWR 0.08254f
C12 D a_193_47# 0.21857f
C13 D a_27_47# 0.13285f
C14 D a_448_47# 0.15567f
C15 D a_543_47# 0
C16 Q RESET_B 0
C17 Q VGND 0.0632f
C18 Q VNB 0.08715f
C19 Q VPB 0.01211f
C20 Q VPWR 0.10049f
C21 Q a_1108_47# 0
C22 Q a_1283_21# 0.0637f
C23 Q a_193_47# 0
C24 Q a_27_47# 0
C25 RESET_B VGND 0.29286f
C26 RESET_B VNB 0.19184f
C27 RESET_B VPB 0.13848f
C28 RESET_B VPWR 0.06921f
C29 RESET_B a_1108_47# 0.2366f
C30 RESET_B a_1217_47# 0
C31 RESET_B a_1270_413# 0
C32 RESET_B a_1283_21# 0.28043f
C33 RESET_B a_1462_47# 0.00309f
C34 RESET_B a_193_47# 0.02826f
C35 RESET_B a_27_47# 0.29684f
C36 RESET_B a_448_47# 0
C37 RESET_B a_543_47# 0.15392f
C38 RESET_B a_639_47# 0.00176f
C39 RESET_B a_651_413# 0.01386f
C40 RESET_B a_761_289# 0.1691f
C41 RESET_B a_805_47# 0.00396f
C42 VGND VNB 1.00827f
C43 VGND VPB 0.01091f
C44 VGND VPWR 0.05026f
C45 VGND a_1108_47# 0.14883f
C46 VGND a_1217_47# 0.00107f
C47 VGND a_1283_21# 0.24043f
C48 VGND a_1462_47# 0.00255f
C49 VGND a_193_47# 0.06693f
C50 VGND a_27_47# 0.25703f
C51 VGND a_448_47# 0.06774f
C52 VGND a_543_47# 0.12512f
C53 VGND a_639_47# 0.00955f
C54 VGND a_761_289# 0.07836f
C55 VGND a_805_47# 0.00579f
C56 VNB VPB 1.84511f
C57 VNB VPWR 0.79538f
C58 VNB a_1108_47# 0.1029f
C59 VNB a_1283_21# 0.22823f
C60 VNB a_193_47# 0.195f
C61 VNB a_27_47# 0.39259f
C62 VNB a_448_47# 0.01181f
C63 VNB a_543_47# 0.1228f
C64 VNB a_761_289# 0.085f
C65 VPB VPWR 0.24872f
C66 VPB a_1108_47# 0.11469f
C67 VPB a_1283_21# 0.13949f
C68 VPB a_193_47# 0.17917f
C69 VPB a_27_47# 0.26343f
C70 VPB a_448_47# 0.01542f
C71 VPB a_543_47# 0.09607f
C72 VPB a_651_413# 0.01824f
C73 VPB a_761_289# 0.10189f
C74 VPWR a_1108_47# 0.17582f
C75 VPWR a_1270_413# 0
C76 VPWR a_1283_21# 0.21233f
C77 VPWR a_193_47# 0.39958f
C78 VPWR a_27_47# 0.15513f
C79 VPWR a_448_47# 0.0692f
C80 VPWR a_543_47# 0.10176f
C81 VPWR a_651_413# 0.13194f
C82 VPWR a_761_289# 0.10984f
C83 a_1108_47# a_1217_47# 0.00742f
C84 a_1108_47# a_1270_413# 0.00645f
C85 a_1108_47# a_1283_21# 0.23581f
C86 a_1108_47# a_193_47# 0.12563f
C87 a_1108_47# a_27_47# 0.10236f
C88 a_1108_47# a_543_47# 0
C89 a_1108_47# a_761_289# 0.05116f
C90 a_1217_47# a_193_47# 0
C91 a_1217_47# a_27_47# 0
C92 a_1217_47# a_761_289# 0
C93 a_1270_413# a_193_47# 0
C94 a_1270_413# a_761_289# 0
C95 a_1283_21# a_1462_47# 0.00806f
C96 a_1283_21# a_193_47# 0.04242f
C97 a_1283_21# a_27_47# 0.04357f
C98 a_193_47# a_27_47# 0.91594f
C99 a_193_47# a_448_47# 0.06541f
C100 a_193_47# a_543_47# 0.22983f
C101 a_193_47# a_639_47# 0
C102 a_193_47# a_651_413# 0.03462f
C103 a_193_47# a_761_289# 0.1869f
C104 a_27_47# a_448_47# 0.09332f
C105 a_27_47# a_543_47# 0.11856f
C106 a_27_47# a_639_47# 0.00188f
C107 a_27_47# a_651_413# 0
C108 a_27_47# a_761_289# 0.07135f
C109 a_448_47# a_543_47# 0.04983f
C110 a_448_47# a_639_47# 0
C111 a_543_47# a_639_47# 0.01379f
C112 a_543_47# a_651_413# 0.0574f
C113 a_543_47# a_761_289# 0.21097f
C114 a_543_47# a_805_47# 0.00171f
C115 a_639_47# a_761_289# 0
C116 a_651_413# a_761_289# 0.09962f
C117 a_761_289# a_805_47# 0
.ends
