* Generated file, do not edit: written by `cusp extract dfxtp_4` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfxtp_4.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 30 transistors, the same devices as the kit's plain netlist; 92 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__dfxtp_4 CLK D VGND VNB VPB VPWR Q
X0 Q a_1062_300# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.08775 pd=0.92 as=0.09262 ps=0.935
X1 Q a_1062_300# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.08775 pd=0.92 as=0.10563 ps=0.975
X2 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X3 VGND a_1062_300# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.09262 pd=0.935 as=0.08775 ps=0.92
X4 VGND a_1062_300# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.18525 pd=1.87 as=0.08775 ps=0.92
X5 VGND a_1062_300# a_1020_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1197 pd=1.41 as=0.066 ps=0.745
X6 VGND a_634_183# a_572_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1493 pd=1.22 as=0.0687 ps=0.76
X7 VGND a_891_413# a_1062_300# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.10563 pd=0.975 as=0.169 ps=1.82
X8 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X9 a_381_47# D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.066 pd=0.745 as=0.1092 ps=1.36
X10 a_634_183# a_475_413# VGND VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u ad=0.0989 pd=0.995 as=0.1493 ps=1.22
X11 Q a_1062_300# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.135 pd=1.27 as=0.1425 ps=1.285
X12 Q a_1062_300# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.135 pd=1.27 as=0.1625 ps=1.325
X13 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X14 VPWR a_1062_300# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.1425 pd=1.285 as=0.135 ps=1.27
X15 VPWR a_1062_300# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.28 pd=2.56 as=0.135 ps=1.27
X16 VPWR a_1062_300# a_975_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1218 pd=1.42 as=0.09135 ps=0.855
X17 VPWR a_634_183# a_568_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.17887 pd=1.26 as=0.0693 ps=0.75
X18 VPWR a_891_413# a_1062_300# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.1625 pd=1.325 as=0.28 ps=2.56
X19 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X20 a_381_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0672 pd=0.74 as=0.1092 ps=1.36
X21 a_475_413# a_193_47# a_381_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.06615 pd=0.735 as=0.0672 ps=0.74
X22 a_568_413# a_27_47# a_475_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0693 pd=0.75 as=0.06615 ps=0.735
X23 a_634_183# a_475_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u ad=0.1095 pd=1.075 as=0.17887 ps=1.26
X24 a_891_413# a_27_47# a_634_183# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1095 ps=1.075
X25 a_975_413# a_193_47# a_891_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.09135 pd=0.855 as=0.0567 ps=0.69
X26 a_1020_47# a_27_47# a_891_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.066 pd=0.745 as=0.0657 ps=0.725
X27 a_475_413# a_27_47# a_381_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0594 pd=0.69 as=0.066 ps=0.745
X28 a_572_47# a_193_47# a_475_413# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0687 pd=0.76 as=0.0594 ps=0.69
X29 a_891_413# a_193_47# a_634_183# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.0657 pd=0.725 as=0.0989 ps=0.995
C0 CLK VGND 0.01946f
C1 CLK VNB 0.16282f
C2 CLK VPB 0.07006f
C3 CLK VPWR 0.01941f
C4 CLK a_193_47# 0.00227f
C5 CLK a_27_47# 0.21719f
C6 D VGND 0.02781f
C7 D VNB 0.09601f
C8 D VPB 0.09664f
C9 D VPWR 0.02861f
C10 D a_193_47# 0.10461f
C11 D a_27_47# 0.09699f
C12 D a_381_47# 0.07679f
C13 Q VGND 0.24277f
C14 Q VNB 0.05925f
C15 Q VPB 0.0149f
C16 Q VPWR 0.33902f
C17 Q a_1062_300# 0.38792f
C18 Q a_193_47# 0
C19 Q a_27_47# 0
C20 Q a_891_413# 0.0014f
C21 VGND VNB 0.97455f
C22 VGND VPB 0.01466f
C23 VGND VPWR 0.10063f
C24 VGND a_1020_47# 0.00585f
C25 VGND a_1062_300# 0.20135f
C26 VGND a_193_47# 0.30758f
C27 VGND a_27_47# 0.12672f
C28 VGND a_381_47# 0.04719f
C29 VGND a_475_413# 0.09553f
C30 VGND a_572_47# 0.00486f
C31 VGND a_634_183# 0.1258f
C32 VGND a_891_413# 0.11953f
C33 VGND a_975_413# 0
C34 VNB VPB 1.75651f
C35 VNB VPWR 0.78024f
C36 VNB a_1062_300# 0.35238f
C37 VNB a_193_47# 0.19973f
C38 VNB a_27_47# 0.35879f
C39 VNB a_381_47# 0.01426f
C40 VNB a_475_413# 0.09949f
C41 VNB a_634_183# 0.11219f
C42 VNB a_891_413# 0.12248f
C43 VPB VPWR 0.23797f
C44 VPB a_1062_300# 0.25625f
C45 VPB a_193_47# 0.14429f
C46 VPB a_27_47# 0.28264f
C47 VPB a_381_47# 0.01511f
C48 VPB a_475_413# 0.07974f
C49 VPB a_634_183# 0.0766f
C50 VPB a_891_413# 0.07277f
C51 VPWR a_1020_47# 0
C52 VPWR a_1062_300# 0.23812f
C53 VPWR a_193_47# 0.10938f
C54 VPWR a_27_47# 0.38928f
C55 VPWR a_381_47# 0.05399f
C56 VPWR a_475_413# 0.17771f
C57 VPWR a_568_413# 0.00376f
C58 VPWR a_634_183# 0.1028f
C59 VPWR a_891_413# 0.11789f
C60 VPWR a_975_413# 0.00539f
C61 a_1020_47# a_1062_300# 0
C62 a_1020_47# a_634_183# 0
C63 a_1020_47# a_891_413# 0.00605f
C64 a_1062_300# a_193_47# 0.03024f
C65 a_1062_300# a_27_47# 0.04869f
C66 a_1062_300# a_634_183# 0
C67 a_1062_300# a_891_413# 0.28872f
C68 a_193_47# a_27_47# 0.73019f
C69 a_193_47# a_381_47# 0.16362f
C70 a_193_47# a_475_413# 0.15764f
C71 a_193_47# a_572_47# 0.00113f
C72 a_193_47# a_634_183# 0.13254f
C73 a_193_47# a_891_413# 0.13928f
C74 a_193_47# a_975_413# 0
C75 a_27_47# a_381_47# 0.03402f
C76 a_27_47# a_475_413# 0.17954f
C77 a_27_47# a_568_413# 0.00242f
C78 a_27_47# a_572_47# 0
C79 a_27_47# a_634_183# 0.16874f
C80 a_27_47# a_891_413# 0.0386f
C81 a_381_47# a_475_413# 0.03564f
C82 a_381_47# a_568_413# 0.00109f
C83 a_381_47# a_572_47# 0
C84 a_381_47# a_634_183# 0
C85 a_475_413# a_568_413# 0.00701f
C86 a_475_413# a_572_47# 0.00637f
C87 a_475_413# a_634_183# 0.24864f
C88 a_572_47# a_634_183# 0
C89 a_634_183# a_891_413# 0.03584f
C90 a_634_183# a_975_413# 0.00133f
C91 a_891_413# a_975_413# 0.0088f
.ends
