* etaram_decoder enable-to-wordline and address-to-select timing
* ==============================================================================
* dec_timing.sp                  Decoder wordline and select timing
* ==============================================================================
* By hand, run with the kit's combined/spinit copied to .spiceinit. Without
* ng_nomodcheck ngspice takes minutes to load this many devices.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/etaram_predec2.spice
.include ../../cells/etaram_predec3.spice
.include ../../cells/etaram_rowdrv.spice
.include ../../cells/etaram_decoder.spice
.param vdd=0.60 vddh=1.80 vret=0.40

* Read wordline load: M7, M9 and M10 of 16 cells and 50 um of metal 1
.subckt bench_rwl_load WL VDD VSS
XM7_0 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_0 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_0 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_1 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_1 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_1 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_2 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_2 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_3 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_3 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_3 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_4 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_4 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_4 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_5 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_5 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_5 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_6 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_6 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_6 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_7 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_7 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_7 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_8 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_8 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_8 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_9 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_9 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_9 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_10 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_10 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_11 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_11 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_11 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_12 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_12 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_12 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_13 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_13 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_13 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_14 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_14 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_14 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
XM7_15 VDD WL VDD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read access
XM9_15 VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read foot
XM10_15 VDD WL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell read-node holder
CWIRE WL VSS 8f
.ends bench_rwl_load

* Write wordline load: access devices of 32 cells and 50 um of metal 1
.subckt bench_wwl_load WL VDD VSS
XACCESS0 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS1 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS2 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS3 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS4 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS5 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS6 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS7 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS8 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS9 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS10 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS11 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS12 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS13 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS14 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS15 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS16 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS17 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS18 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS19 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS20 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS21 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS22 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS23 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS24 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS25 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS26 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS27 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS28 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS29 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS30 VDD WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
XACCESS31 VDD WL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cell write access
CWIRE WL VSS 8f
.ends bench_wwl_load

* Address latch outputs, modelled as 1.8 V inverters
.subckt bench_latch_driver IN OUT VDDH VSS
XP OUT IN VDDH VDDH sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ assumed latch output stage
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ assumed latch output stage
.ends bench_latch_driver

* Supplies
VH vddh_rail 0 {vddh}
VA vdd_rail 0 {vdd}

* Address, each source carrying the complement of its bit
VA0 address_source0 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n 0 3020n 0 3021n {vddh} 4020n {vddh} 4021n 0 5020n 0 5021n 0 6000n 0)
XDRIVE0 address_source0 a0 vddh_rail 0 bench_latch_driver
VA1 address_source1 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n {vddh} 3020n {vddh} 3021n 0 4020n 0 4021n {vddh} 5020n {vddh} 5021n {vddh} 6000n {vddh})
XDRIVE1 address_source1 a1 vddh_rail 0 bench_latch_driver
VA2 address_source2 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n 0 3020n 0 3021n {vddh} 4020n {vddh} 4021n 0 5020n 0 5021n 0 6000n 0)
XDRIVE2 address_source2 a2 vddh_rail 0 bench_latch_driver
VA3 address_source3 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n {vddh} 3020n {vddh} 3021n 0 4020n 0 4021n {vddh} 5020n {vddh} 5021n {vddh} 6000n {vddh})
XDRIVE3 address_source3 a3 vddh_rail 0 bench_latch_driver
VA4 address_source4 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n 0 3020n 0 3021n {vddh} 4020n {vddh} 4021n 0 5020n 0 5021n 0 6000n 0)
XDRIVE4 address_source4 a4 vddh_rail 0 bench_latch_driver
VA5 address_source5 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n {vddh} 3020n {vddh} 3021n 0 4020n 0 4021n {vddh} 5020n {vddh} 5021n {vddh} 6000n {vddh})
XDRIVE5 address_source5 a5 vddh_rail 0 bench_latch_driver
VA6 address_source6 0 PWL(0n {vddh} 1020n {vddh} 1021n 0 2020n 0 2021n 0 3020n 0 3021n {vddh} 4020n {vddh} 4021n 0 5020n 0 5021n 0 6000n 0)
XDRIVE6 address_source6 a6 vddh_rail 0 bench_latch_driver

* Enables through 1 kohm
VRWLEN rwlen_source 0 PWL(0n 0 510n 0 511n {vddh} 990n {vddh} 991n 0 2510n 0 2511n {vddh} 2990n {vddh} 2991n 0 6000n 0)
RRWLEN rwlen_source rwlen 1k
VWWLEN wwlen_source 0 PWL(0n 0 1510n 0 1511n {vddh} 1990n {vddh} 1991n 0 3510n 0 3511n {vddh} 3990n {vddh} 3991n 0 6000n 0)
RWWLEN wwlen_source wwlen 1k
VRWLEN_R rwlen_r_source 0 PWL(0n 0 4510n 0 4511n {vddh} 4990n {vddh} 4991n 0 6000n 0)
RRWLEN_R rwlen_r_source rwlen_r 1k
VWWLEN_R wwlen_r_source 0 PWL(0n 0 5510n 0 5511n {vddh} 5990n {vddh} 5991n 0 6000n 0)
RWWLEN_R wwlen_r_source wwlen_r 1k

* Decoder
XDEC vddh_rail 0 a0 a1 a2 a3 a4 a5 a6 rwlen wwlen rwlen_r wwlen_r rwl0 rwl1 rwl2 rwl3 rwl4
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17
+ rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29
+ rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41
+ rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53
+ rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 rwl64 rwl65
+ rwl66 rwl67 rwl68 rwl69 rwl70 rwl71 rwl72 rwl73 rwl74 rwl75 rwl76 rwl77
+ rwl78 rwl79 rwl80 rwl81 rwl82 rwl83 rwl84 rwl85 rwl86 rwl87 rwl88 rwl89
+ rwl90 rwl91 rwl92 rwl93 rwl94 rwl95 rwl96 rwl97 rwl98 rwl99 rwl100 rwl101
+ rwl102 rwl103 rwl104 rwl105 rwl106 rwl107 rwl108 rwl109 rwl110 rwl111 rwl112
+ rwl113 rwl114 rwl115 rwl116 rwl117 rwl118 rwl119 rwl120 rwl121 rwl122 rwl123
+ rwl124 rwl125 rwl126 rwl127 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21
+ wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33
+ wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45
+ wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57
+ wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 wwl64 wwl65 wwl66 wwl67 wwl68 wwl69
+ wwl70 wwl71 wwl72 wwl73 wwl74 wwl75 wwl76 wwl77 wwl78 wwl79 wwl80 wwl81
+ wwl82 wwl83 wwl84 wwl85 wwl86 wwl87 wwl88 wwl89 wwl90 wwl91 wwl92 wwl93
+ wwl94 wwl95 wwl96 wwl97 wwl98 wwl99 wwl100 wwl101 wwl102 wwl103 wwl104
+ wwl105 wwl106 wwl107 wwl108 wwl109 wwl110 wwl111 wwl112 wwl113 wwl114 wwl115
+ wwl116 wwl117 wwl118 wwl119 wwl120 wwl121 wwl122 wwl123 wwl124 wwl125 wwl126
+ wwl127 rwlr wwlr etaram_decoder

* Wordline loads: cell gates on the exercised rows, capacitance elsewhere
XLOADR0 rwl0 vdd_rail 0 bench_rwl_load
XLOADW0 wwl0 vdd_rail 0 bench_wwl_load
CR1 rwl1 0 30f
CW1 wwl1 0 22f
CR2 rwl2 0 30f
CW2 wwl2 0 22f
CR3 rwl3 0 30f
CW3 wwl3 0 22f
CR4 rwl4 0 30f
CW4 wwl4 0 22f
CR5 rwl5 0 30f
CW5 wwl5 0 22f
CR6 rwl6 0 30f
CW6 wwl6 0 22f
CR7 rwl7 0 30f
CW7 wwl7 0 22f
CR8 rwl8 0 30f
CW8 wwl8 0 22f
CR9 rwl9 0 30f
CW9 wwl9 0 22f
CR10 rwl10 0 30f
CW10 wwl10 0 22f
CR11 rwl11 0 30f
CW11 wwl11 0 22f
CR12 rwl12 0 30f
CW12 wwl12 0 22f
CR13 rwl13 0 30f
CW13 wwl13 0 22f
CR14 rwl14 0 30f
CW14 wwl14 0 22f
CR15 rwl15 0 30f
CW15 wwl15 0 22f
CR16 rwl16 0 30f
CW16 wwl16 0 22f
CR17 rwl17 0 30f
CW17 wwl17 0 22f
CR18 rwl18 0 30f
CW18 wwl18 0 22f
CR19 rwl19 0 30f
CW19 wwl19 0 22f
CR20 rwl20 0 30f
CW20 wwl20 0 22f
CR21 rwl21 0 30f
CW21 wwl21 0 22f
CR22 rwl22 0 30f
CW22 wwl22 0 22f
CR23 rwl23 0 30f
CW23 wwl23 0 22f
CR24 rwl24 0 30f
CW24 wwl24 0 22f
CR25 rwl25 0 30f
CW25 wwl25 0 22f
CR26 rwl26 0 30f
CW26 wwl26 0 22f
CR27 rwl27 0 30f
CW27 wwl27 0 22f
CR28 rwl28 0 30f
CW28 wwl28 0 22f
CR29 rwl29 0 30f
CW29 wwl29 0 22f
CR30 rwl30 0 30f
CW30 wwl30 0 22f
CR31 rwl31 0 30f
CW31 wwl31 0 22f
CR32 rwl32 0 30f
CW32 wwl32 0 22f
CR33 rwl33 0 30f
CW33 wwl33 0 22f
CR34 rwl34 0 30f
CW34 wwl34 0 22f
CR35 rwl35 0 30f
CW35 wwl35 0 22f
CR36 rwl36 0 30f
CW36 wwl36 0 22f
CR37 rwl37 0 30f
CW37 wwl37 0 22f
CR38 rwl38 0 30f
CW38 wwl38 0 22f
CR39 rwl39 0 30f
CW39 wwl39 0 22f
CR40 rwl40 0 30f
CW40 wwl40 0 22f
CR41 rwl41 0 30f
CW41 wwl41 0 22f
XLOADR42 rwl42 vdd_rail 0 bench_rwl_load
XLOADW42 wwl42 vdd_rail 0 bench_wwl_load
CR43 rwl43 0 30f
CW43 wwl43 0 22f
CR44 rwl44 0 30f
CW44 wwl44 0 22f
CR45 rwl45 0 30f
CW45 wwl45 0 22f
CR46 rwl46 0 30f
CW46 wwl46 0 22f
CR47 rwl47 0 30f
CW47 wwl47 0 22f
CR48 rwl48 0 30f
CW48 wwl48 0 22f
CR49 rwl49 0 30f
CW49 wwl49 0 22f
CR50 rwl50 0 30f
CW50 wwl50 0 22f
CR51 rwl51 0 30f
CW51 wwl51 0 22f
CR52 rwl52 0 30f
CW52 wwl52 0 22f
CR53 rwl53 0 30f
CW53 wwl53 0 22f
CR54 rwl54 0 30f
CW54 wwl54 0 22f
CR55 rwl55 0 30f
CW55 wwl55 0 22f
CR56 rwl56 0 30f
CW56 wwl56 0 22f
CR57 rwl57 0 30f
CW57 wwl57 0 22f
CR58 rwl58 0 30f
CW58 wwl58 0 22f
CR59 rwl59 0 30f
CW59 wwl59 0 22f
CR60 rwl60 0 30f
CW60 wwl60 0 22f
CR61 rwl61 0 30f
CW61 wwl61 0 22f
CR62 rwl62 0 30f
CW62 wwl62 0 22f
CR63 rwl63 0 30f
CW63 wwl63 0 22f
CR64 rwl64 0 30f
CW64 wwl64 0 22f
CR65 rwl65 0 30f
CW65 wwl65 0 22f
CR66 rwl66 0 30f
CW66 wwl66 0 22f
CR67 rwl67 0 30f
CW67 wwl67 0 22f
CR68 rwl68 0 30f
CW68 wwl68 0 22f
CR69 rwl69 0 30f
CW69 wwl69 0 22f
CR70 rwl70 0 30f
CW70 wwl70 0 22f
CR71 rwl71 0 30f
CW71 wwl71 0 22f
CR72 rwl72 0 30f
CW72 wwl72 0 22f
CR73 rwl73 0 30f
CW73 wwl73 0 22f
CR74 rwl74 0 30f
CW74 wwl74 0 22f
CR75 rwl75 0 30f
CW75 wwl75 0 22f
CR76 rwl76 0 30f
CW76 wwl76 0 22f
CR77 rwl77 0 30f
CW77 wwl77 0 22f
CR78 rwl78 0 30f
CW78 wwl78 0 22f
CR79 rwl79 0 30f
CW79 wwl79 0 22f
CR80 rwl80 0 30f
CW80 wwl80 0 22f
CR81 rwl81 0 30f
CW81 wwl81 0 22f
CR82 rwl82 0 30f
CW82 wwl82 0 22f
CR83 rwl83 0 30f
CW83 wwl83 0 22f
CR84 rwl84 0 30f
CW84 wwl84 0 22f
XLOADR85 rwl85 vdd_rail 0 bench_rwl_load
XLOADW85 wwl85 vdd_rail 0 bench_wwl_load
CR86 rwl86 0 30f
CW86 wwl86 0 22f
CR87 rwl87 0 30f
CW87 wwl87 0 22f
CR88 rwl88 0 30f
CW88 wwl88 0 22f
CR89 rwl89 0 30f
CW89 wwl89 0 22f
CR90 rwl90 0 30f
CW90 wwl90 0 22f
CR91 rwl91 0 30f
CW91 wwl91 0 22f
CR92 rwl92 0 30f
CW92 wwl92 0 22f
CR93 rwl93 0 30f
CW93 wwl93 0 22f
CR94 rwl94 0 30f
CW94 wwl94 0 22f
CR95 rwl95 0 30f
CW95 wwl95 0 22f
CR96 rwl96 0 30f
CW96 wwl96 0 22f
CR97 rwl97 0 30f
CW97 wwl97 0 22f
CR98 rwl98 0 30f
CW98 wwl98 0 22f
CR99 rwl99 0 30f
CW99 wwl99 0 22f
CR100 rwl100 0 30f
CW100 wwl100 0 22f
CR101 rwl101 0 30f
CW101 wwl101 0 22f
CR102 rwl102 0 30f
CW102 wwl102 0 22f
CR103 rwl103 0 30f
CW103 wwl103 0 22f
CR104 rwl104 0 30f
CW104 wwl104 0 22f
CR105 rwl105 0 30f
CW105 wwl105 0 22f
CR106 rwl106 0 30f
CW106 wwl106 0 22f
CR107 rwl107 0 30f
CW107 wwl107 0 22f
CR108 rwl108 0 30f
CW108 wwl108 0 22f
CR109 rwl109 0 30f
CW109 wwl109 0 22f
CR110 rwl110 0 30f
CW110 wwl110 0 22f
CR111 rwl111 0 30f
CW111 wwl111 0 22f
CR112 rwl112 0 30f
CW112 wwl112 0 22f
CR113 rwl113 0 30f
CW113 wwl113 0 22f
CR114 rwl114 0 30f
CW114 wwl114 0 22f
CR115 rwl115 0 30f
CW115 wwl115 0 22f
CR116 rwl116 0 30f
CW116 wwl116 0 22f
CR117 rwl117 0 30f
CW117 wwl117 0 22f
CR118 rwl118 0 30f
CW118 wwl118 0 22f
CR119 rwl119 0 30f
CW119 wwl119 0 22f
CR120 rwl120 0 30f
CW120 wwl120 0 22f
CR121 rwl121 0 30f
CW121 wwl121 0 22f
CR122 rwl122 0 30f
CW122 wwl122 0 22f
CR123 rwl123 0 30f
CW123 wwl123 0 22f
CR124 rwl124 0 30f
CW124 wwl124 0 22f
CR125 rwl125 0 30f
CW125 wwl125 0 22f
CR126 rwl126 0 30f
CW126 wwl126 0 22f
XLOADR127 rwl127 vdd_rail 0 bench_rwl_load
XLOADW127 wwl127 vdd_rail 0 bench_wwl_load
XLOADRR rwlr vdd_rail 0 bench_rwl_load
XLOADWR wwlr vdd_rail 0 bench_wwl_load

.control
set num_threads=1
tran 0.02n 6000n 0 5n

let half = v(vddh_rail)[0]/2
let high = 0.9*v(vddh_rail)[0]
let low = 0.1*v(vddh_rail)[0]

* Sum of all wordlines
let part0 = v(rwl0) + v(rwl1) + v(rwl2) + v(rwl3) + v(rwl4) + v(rwl5) + v(rwl6) + v(rwl7) + v(rwl8) + v(rwl9) + v(rwl10) + v(rwl11) + v(rwl12) + v(rwl13) + v(rwl14) + v(rwl15)
let part1 = v(rwl16) + v(rwl17) + v(rwl18) + v(rwl19) + v(rwl20) + v(rwl21) + v(rwl22) + v(rwl23) + v(rwl24) + v(rwl25) + v(rwl26) + v(rwl27) + v(rwl28) + v(rwl29) + v(rwl30) + v(rwl31)
let part2 = v(rwl32) + v(rwl33) + v(rwl34) + v(rwl35) + v(rwl36) + v(rwl37) + v(rwl38) + v(rwl39) + v(rwl40) + v(rwl41) + v(rwl42) + v(rwl43) + v(rwl44) + v(rwl45) + v(rwl46) + v(rwl47)
let part3 = v(rwl48) + v(rwl49) + v(rwl50) + v(rwl51) + v(rwl52) + v(rwl53) + v(rwl54) + v(rwl55) + v(rwl56) + v(rwl57) + v(rwl58) + v(rwl59) + v(rwl60) + v(rwl61) + v(rwl62) + v(rwl63)
let part4 = v(rwl64) + v(rwl65) + v(rwl66) + v(rwl67) + v(rwl68) + v(rwl69) + v(rwl70) + v(rwl71) + v(rwl72) + v(rwl73) + v(rwl74) + v(rwl75) + v(rwl76) + v(rwl77) + v(rwl78) + v(rwl79)
let part5 = v(rwl80) + v(rwl81) + v(rwl82) + v(rwl83) + v(rwl84) + v(rwl85) + v(rwl86) + v(rwl87) + v(rwl88) + v(rwl89) + v(rwl90) + v(rwl91) + v(rwl92) + v(rwl93) + v(rwl94) + v(rwl95)
let part6 = v(rwl96) + v(rwl97) + v(rwl98) + v(rwl99) + v(rwl100) + v(rwl101) + v(rwl102) + v(rwl103) + v(rwl104) + v(rwl105) + v(rwl106) + v(rwl107) + v(rwl108) + v(rwl109) + v(rwl110) + v(rwl111)
let part7 = v(rwl112) + v(rwl113) + v(rwl114) + v(rwl115) + v(rwl116) + v(rwl117) + v(rwl118) + v(rwl119) + v(rwl120) + v(rwl121) + v(rwl122) + v(rwl123) + v(rwl124) + v(rwl125) + v(rwl126) + v(rwl127)
let part8 = v(wwl0) + v(wwl1) + v(wwl2) + v(wwl3) + v(wwl4) + v(wwl5) + v(wwl6) + v(wwl7) + v(wwl8) + v(wwl9) + v(wwl10) + v(wwl11) + v(wwl12) + v(wwl13) + v(wwl14) + v(wwl15)
let part9 = v(wwl16) + v(wwl17) + v(wwl18) + v(wwl19) + v(wwl20) + v(wwl21) + v(wwl22) + v(wwl23) + v(wwl24) + v(wwl25) + v(wwl26) + v(wwl27) + v(wwl28) + v(wwl29) + v(wwl30) + v(wwl31)
let part10 = v(wwl32) + v(wwl33) + v(wwl34) + v(wwl35) + v(wwl36) + v(wwl37) + v(wwl38) + v(wwl39) + v(wwl40) + v(wwl41) + v(wwl42) + v(wwl43) + v(wwl44) + v(wwl45) + v(wwl46) + v(wwl47)
let part11 = v(wwl48) + v(wwl49) + v(wwl50) + v(wwl51) + v(wwl52) + v(wwl53) + v(wwl54) + v(wwl55) + v(wwl56) + v(wwl57) + v(wwl58) + v(wwl59) + v(wwl60) + v(wwl61) + v(wwl62) + v(wwl63)
let part12 = v(wwl64) + v(wwl65) + v(wwl66) + v(wwl67) + v(wwl68) + v(wwl69) + v(wwl70) + v(wwl71) + v(wwl72) + v(wwl73) + v(wwl74) + v(wwl75) + v(wwl76) + v(wwl77) + v(wwl78) + v(wwl79)
let part13 = v(wwl80) + v(wwl81) + v(wwl82) + v(wwl83) + v(wwl84) + v(wwl85) + v(wwl86) + v(wwl87) + v(wwl88) + v(wwl89) + v(wwl90) + v(wwl91) + v(wwl92) + v(wwl93) + v(wwl94) + v(wwl95)
let part14 = v(wwl96) + v(wwl97) + v(wwl98) + v(wwl99) + v(wwl100) + v(wwl101) + v(wwl102) + v(wwl103) + v(wwl104) + v(wwl105) + v(wwl106) + v(wwl107) + v(wwl108) + v(wwl109) + v(wwl110) + v(wwl111)
let part15 = v(wwl112) + v(wwl113) + v(wwl114) + v(wwl115) + v(wwl116) + v(wwl117) + v(wwl118) + v(wwl119) + v(wwl120) + v(wwl121) + v(wwl122) + v(wwl123) + v(wwl124) + v(wwl125) + v(wwl126) + v(wwl127)
let part16 = v(rwlr) + v(wwlr)
let wordline_sum = part0 + part1 + part2 + part3 + part4 + part5 + part6 + part7 + part8 + part9 + part10 + part11 + part12 + part13 + part14 + part15 + part16

* Enable to wordline, and one wordline high only while enabled
meas tran rise0 trig v(rwlen) val=$&half rise=1 td=500n targ v(rwl0) val=$&high rise=1 td=500n
meas tran fall0 trig v(rwlen) val=$&half fall=1 td=900n targ v(rwl0) val=$&low fall=1 td=900n
meas tran on0 find v(rwl0) at=900n
meas tran sum_on0 find wordline_sum at=900n
meas tran sum_off0 max wordline_sum from=25n to=505n
meas tran rise1 trig v(wwlen) val=$&half rise=1 td=1500n targ v(wwl127) val=$&high rise=1 td=1500n
meas tran fall1 trig v(wwlen) val=$&half fall=1 td=1900n targ v(wwl127) val=$&low fall=1 td=1900n
meas tran on1 find v(wwl127) at=1900n
meas tran sum_on1 find wordline_sum at=1900n
meas tran sum_off1 max wordline_sum from=1025n to=1505n
meas tran rise2 trig v(rwlen) val=$&half rise=1 td=2500n targ v(rwl85) val=$&high rise=1 td=2500n
meas tran fall2 trig v(rwlen) val=$&half fall=1 td=2900n targ v(rwl85) val=$&low fall=1 td=2900n
meas tran on2 find v(rwl85) at=2900n
meas tran sum_on2 find wordline_sum at=2900n
meas tran sum_off2 max wordline_sum from=2025n to=2505n
meas tran rise3 trig v(wwlen) val=$&half rise=1 td=3500n targ v(wwl42) val=$&high rise=1 td=3500n
meas tran fall3 trig v(wwlen) val=$&half fall=1 td=3900n targ v(wwl42) val=$&low fall=1 td=3900n
meas tran on3 find v(wwl42) at=3900n
meas tran sum_on3 find wordline_sum at=3900n
meas tran sum_off3 max wordline_sum from=3025n to=3505n
meas tran rise4 trig v(rwlen_r) val=$&half rise=1 td=4500n targ v(rwlr) val=$&high rise=1 td=4500n
meas tran fall4 trig v(rwlen_r) val=$&half fall=1 td=4900n targ v(rwlr) val=$&low fall=1 td=4900n
meas tran on4 find v(rwlr) at=4900n
meas tran sum_on4 find wordline_sum at=4900n
meas tran sum_off4 max wordline_sum from=4025n to=4505n
meas tran rise5 trig v(wwlen_r) val=$&half rise=1 td=5500n targ v(wwlr) val=$&high rise=1 td=5500n
meas tran fall5 trig v(wwlen_r) val=$&half fall=1 td=5900n targ v(wwlr) val=$&low fall=1 td=5900n
meas tran on5 find v(wwlr) at=5900n
meas tran sum_on5 find wordline_sum at=5900n
meas tran sum_off5 max wordline_sum from=5025n to=5505n

* Address to row select
meas tran select_on1 trig v(a0) val=$&half rise=1 td=1000n targ v(xdec.xrow127.sel) val=$&high rise=1 td=1000n
meas tran select_off1 trig v(a0) val=$&half rise=1 td=1000n targ v(xdec.xrow0.sel) val=$&low fall=1 td=1000n
meas tran select_on2 trig v(a1) val=$&half fall=1 td=2000n targ v(xdec.xrow85.sel) val=$&high rise=1 td=2000n
meas tran select_off2 trig v(a1) val=$&half fall=1 td=2000n targ v(xdec.xrow127.sel) val=$&low fall=1 td=2000n
meas tran select_on3 trig v(a0) val=$&half fall=1 td=3000n targ v(xdec.xrow42.sel) val=$&high rise=1 td=3000n
meas tran select_off3 trig v(a0) val=$&half fall=1 td=3000n targ v(xdec.xrow85.sel) val=$&low fall=1 td=3000n
meas tran select_on4 trig v(a0) val=$&half rise=1 td=4000n targ v(xdec.xrow85.sel) val=$&high rise=1 td=4000n
meas tran select_off4 trig v(a0) val=$&half rise=1 td=4000n targ v(xdec.xrow42.sel) val=$&low fall=1 td=4000n

* Worst case of each figure
let worst = rise0
let worst = (worst gt rise2)*worst + (worst le rise2)*rise2
let worst = (worst gt rise4)*worst + (worst le rise4)*rise4
let dec_rwl_rise_ns = worst*1e9
let worst = fall0
let worst = (worst gt fall2)*worst + (worst le fall2)*fall2
let worst = (worst gt fall4)*worst + (worst le fall4)*fall4
let dec_rwl_fall_ns = worst*1e9
let worst = rise1
let worst = (worst gt rise3)*worst + (worst le rise3)*rise3
let worst = (worst gt rise5)*worst + (worst le rise5)*rise5
let dec_wwl_rise_ns = worst*1e9
let worst = fall1
let worst = (worst gt fall3)*worst + (worst le fall3)*fall3
let worst = (worst gt fall5)*worst + (worst le fall5)*fall5
let dec_wwl_fall_ns = worst*1e9
let worst = select_on1
let worst = (worst gt select_off1)*worst + (worst le select_off1)*select_off1
let worst = (worst gt select_on2)*worst + (worst le select_on2)*select_on2
let worst = (worst gt select_off2)*worst + (worst le select_off2)*select_off2
let worst = (worst gt select_on3)*worst + (worst le select_on3)*select_on3
let worst = (worst gt select_off3)*worst + (worst le select_off3)*select_off3
let worst = (worst gt select_on4)*worst + (worst le select_on4)*select_on4
let worst = (worst gt select_off4)*worst + (worst le select_off4)*select_off4
let dec_select_ns = worst*1e9

* Wrong, missing or extra wordlines
let dec_errors = (on0 lt high) + ((sum_on0 - on0) gt low) + (sum_off0 gt low)
let dec_errors = dec_errors + (on1 lt high) + ((sum_on1 - on1) gt low) + (sum_off1 gt low)
let dec_errors = dec_errors + (on2 lt high) + ((sum_on2 - on2) gt low) + (sum_off2 gt low)
let dec_errors = dec_errors + (on3 lt high) + ((sum_on3 - on3) gt low) + (sum_off3 gt low)
let dec_errors = dec_errors + (on4 lt high) + ((sum_on4 - on4) gt low) + (sum_off4 gt low)
let dec_errors = dec_errors + (on5 lt high) + ((sum_on5 - on5) gt low) + (sum_off5 gt low)

print dec_rwl_rise_ns dec_rwl_fall_ns dec_wwl_rise_ns dec_wwl_fall_ns dec_select_ns dec_errors
.endc
.end
