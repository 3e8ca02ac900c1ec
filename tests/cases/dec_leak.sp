* etaram_decoder retention leakage, every wordline low
* ==============================================================================
* dec_leak.sp                    Decoder retention leakage
* ==============================================================================
* By hand, run with the kit's combined/spinit copied to .spiceinit. Without
* ng_nomodcheck ngspice takes minutes to load this many devices.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/etaram_predec2.spice
.include ../../cells/etaram_predec3.spice
.include ../../cells/etaram_rowdrv.spice
.include ../../cells/etaram_decoder.spice
.param vdd=0.60 vddh=1.80 vret=0.40

* The default gmin of 1e-12 S across every junction adds about 1.8 pA per
* reverse-biased junction at 1.8 V, over a nanoampere in this netlist.
.option gmin=1e-15 abstol=1e-15

VH vddh_rail 0 {vddh}

* Address 85 held by the input latches, enables low
VA0 address_source0 0 {vddh}
RA0 address_source0 a0 1k
VA1 address_source1 0 0
RA1 address_source1 a1 1k
VA2 address_source2 0 {vddh}
RA2 address_source2 a2 1k
VA3 address_source3 0 0
RA3 address_source3 a3 1k
VA4 address_source4 0 {vddh}
RA4 address_source4 a4 1k
VA5 address_source5 0 0
RA5 address_source5 a5 1k
VA6 address_source6 0 {vddh}
RA6 address_source6 a6 1k
RRWLEN 0 rwlen 1k
RWWLEN 0 wwlen 1k
RRWLEN_R 0 rwlen_r 1k
RWWLEN_R 0 wwlen_r 1k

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

* Wordline loads
CR0 rwl0 0 30f
CW0 wwl0 0 22f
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
CR42 rwl42 0 30f
CW42 wwl42 0 22f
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
CR85 rwl85 0 30f
CW85 wwl85 0 22f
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
CR127 rwl127 0 30f
CW127 wwl127 0 22f
CRR rwlr 0 30f
CWR wwlr 0 22f

.control
set num_threads=1
tran 10n 20u 0 100n

meas tran supply avg i(VH) from=15u to=20u
let dec_leak_pa = -supply*1e12

* Every wordline held low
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
meas tran sum_end find wordline_sum at=19.9u
let dec_leak_errors = sum_end gt 0.1*v(vddh_rail)[0]
print dec_leak_pa dec_leak_errors
.endc
.end
