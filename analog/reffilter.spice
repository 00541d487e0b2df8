.subckt reffilter VSS IN OUT
xrfa IN vcma VSS sky130_fd_pr__res_high_po w=0.35 l=72 $ four 67k segments, 0.53 us with the 2 pf
xrfb vcma vcmb VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrfc vcmb vcmc VSS sky130_fd_pr__res_high_po w=0.35 l=72
xrfd vcmc OUT VSS sky130_fd_pr__res_high_po w=0.35 l=72
* 80 units. the bottom plates sit on vss, so their substrate parasitic needs no cw_
xcf1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf7 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf8 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf9 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf10 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf11 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf12 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf13 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf14 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf15 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf16 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf17 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf18 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf19 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf20 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf21 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf22 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf23 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf24 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf25 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf26 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf27 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf28 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf29 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf30 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf31 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf32 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf33 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf34 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf35 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf36 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf37 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf38 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf39 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf40 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf41 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf42 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf43 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf44 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf45 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf46 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf47 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf48 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf49 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf50 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf51 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf52 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf53 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf54 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf55 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf56 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf57 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf58 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf59 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf60 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf61 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf62 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf63 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf64 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf65 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf66 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf67 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf68 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf69 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf70 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf71 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf72 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf73 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf74 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf75 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf76 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf77 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf78 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf79 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcf80 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends reffilter
