* ==============================================================================
* etaram_decoder.spice           Row decoder, 128 rows and replica
* ==============================================================================
* Written by tools/gen_decoder.py. Edit the script, not this file.

.subckt etaram_decoder VDDH VSS A0 A1 A2 A3 A4 A5 A6 RWLEN WWLEN RWLEN_R
+ WWLEN_R RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24
+ RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36
+ RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48
+ RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 RWL64 RWL65 RWL66 RWL67 RWL68 RWL69 RWL70 RWL71 RWL72
+ RWL73 RWL74 RWL75 RWL76 RWL77 RWL78 RWL79 RWL80 RWL81 RWL82 RWL83 RWL84
+ RWL85 RWL86 RWL87 RWL88 RWL89 RWL90 RWL91 RWL92 RWL93 RWL94 RWL95 RWL96
+ RWL97 RWL98 RWL99 RWL100 RWL101 RWL102 RWL103 RWL104 RWL105 RWL106 RWL107
+ RWL108 RWL109 RWL110 RWL111 RWL112 RWL113 RWL114 RWL115 RWL116 RWL117 RWL118
+ RWL119 RWL120 RWL121 RWL122 RWL123 RWL124 RWL125 RWL126 RWL127 WWL0 WWL1
+ WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27
+ WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39
+ WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51
+ WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ WWL64 WWL65 WWL66 WWL67 WWL68 WWL69 WWL70 WWL71 WWL72 WWL73 WWL74 WWL75
+ WWL76 WWL77 WWL78 WWL79 WWL80 WWL81 WWL82 WWL83 WWL84 WWL85 WWL86 WWL87
+ WWL88 WWL89 WWL90 WWL91 WWL92 WWL93 WWL94 WWL95 WWL96 WWL97 WWL98 WWL99
+ WWL100 WWL101 WWL102 WWL103 WWL104 WWL105 WWL106 WWL107 WWL108 WWL109 WWL110
+ WWL111 WWL112 WWL113 WWL114 WWL115 WWL116 WWL117 WWL118 WWL119 WWL120 WWL121
+ WWL122 WWL123 WWL124 WWL125 WWL126 WWL127 RWLR WWLR

* Predecoders
XPREDECA A0 A1 pa0 pa1 pa2 pa3 VDDH VSS etaram_predec2
XPREDECB A2 A3 pb0 pb1 pb2 pb3 VDDH VSS etaram_predec2
XPREDECC A4 A5 A6 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 VDDH VSS etaram_predec3

* Line wire: each line runs about 222 um of metal 2 past 129 rows at the
* drawn tile's 1.72 um pitch, 33 fF at 0.15 fF/um. RWLEN and WWLEN
* come from the control block's sky130_fd_sc_hd__buf_8 and run to the
* rows' enable gates with no buffer of their own here.
CW_pa0 pa0 VSS 33f
CW_pa1 pa1 VSS 33f
CW_pa2 pa2 VSS 33f
CW_pa3 pa3 VSS 33f
CW_pb0 pb0 VSS 33f
CW_pb1 pb1 VSS 33f
CW_pb2 pb2 VSS 33f
CW_pb3 pb3 VSS 33f
CW_pc0 pc0 VSS 33f
CW_pc1 pc1 VSS 33f
CW_pc2 pc2 VSS 33f
CW_pc3 pc3 VSS 33f
CW_pc4 pc4 VSS 33f
CW_pc5 pc5 VSS 33f
CW_pc6 pc6 VSS 33f
CW_pc7 pc7 VSS 33f
CW_RWLEN RWLEN VSS 33f
CW_WWLEN WWLEN VSS 33f

* Rows
XROW0 pa0 pb0 pc0 RWLEN WWLEN RWL0 WWL0 VDDH VSS etaram_rowdrv
XROW1 pa1 pb0 pc0 RWLEN WWLEN RWL1 WWL1 VDDH VSS etaram_rowdrv
XROW2 pa2 pb0 pc0 RWLEN WWLEN RWL2 WWL2 VDDH VSS etaram_rowdrv
XROW3 pa3 pb0 pc0 RWLEN WWLEN RWL3 WWL3 VDDH VSS etaram_rowdrv
XROW4 pa0 pb1 pc0 RWLEN WWLEN RWL4 WWL4 VDDH VSS etaram_rowdrv
XROW5 pa1 pb1 pc0 RWLEN WWLEN RWL5 WWL5 VDDH VSS etaram_rowdrv
XROW6 pa2 pb1 pc0 RWLEN WWLEN RWL6 WWL6 VDDH VSS etaram_rowdrv
XROW7 pa3 pb1 pc0 RWLEN WWLEN RWL7 WWL7 VDDH VSS etaram_rowdrv
XROW8 pa0 pb2 pc0 RWLEN WWLEN RWL8 WWL8 VDDH VSS etaram_rowdrv
XROW9 pa1 pb2 pc0 RWLEN WWLEN RWL9 WWL9 VDDH VSS etaram_rowdrv
XROW10 pa2 pb2 pc0 RWLEN WWLEN RWL10 WWL10 VDDH VSS etaram_rowdrv
XROW11 pa3 pb2 pc0 RWLEN WWLEN RWL11 WWL11 VDDH VSS etaram_rowdrv
XROW12 pa0 pb3 pc0 RWLEN WWLEN RWL12 WWL12 VDDH VSS etaram_rowdrv
XROW13 pa1 pb3 pc0 RWLEN WWLEN RWL13 WWL13 VDDH VSS etaram_rowdrv
XROW14 pa2 pb3 pc0 RWLEN WWLEN RWL14 WWL14 VDDH VSS etaram_rowdrv
XROW15 pa3 pb3 pc0 RWLEN WWLEN RWL15 WWL15 VDDH VSS etaram_rowdrv
XROW16 pa0 pb0 pc1 RWLEN WWLEN RWL16 WWL16 VDDH VSS etaram_rowdrv
XROW17 pa1 pb0 pc1 RWLEN WWLEN RWL17 WWL17 VDDH VSS etaram_rowdrv
XROW18 pa2 pb0 pc1 RWLEN WWLEN RWL18 WWL18 VDDH VSS etaram_rowdrv
XROW19 pa3 pb0 pc1 RWLEN WWLEN RWL19 WWL19 VDDH VSS etaram_rowdrv
XROW20 pa0 pb1 pc1 RWLEN WWLEN RWL20 WWL20 VDDH VSS etaram_rowdrv
XROW21 pa1 pb1 pc1 RWLEN WWLEN RWL21 WWL21 VDDH VSS etaram_rowdrv
XROW22 pa2 pb1 pc1 RWLEN WWLEN RWL22 WWL22 VDDH VSS etaram_rowdrv
XROW23 pa3 pb1 pc1 RWLEN WWLEN RWL23 WWL23 VDDH VSS etaram_rowdrv
XROW24 pa0 pb2 pc1 RWLEN WWLEN RWL24 WWL24 VDDH VSS etaram_rowdrv
XROW25 pa1 pb2 pc1 RWLEN WWLEN RWL25 WWL25 VDDH VSS etaram_rowdrv
XROW26 pa2 pb2 pc1 RWLEN WWLEN RWL26 WWL26 VDDH VSS etaram_rowdrv
XROW27 pa3 pb2 pc1 RWLEN WWLEN RWL27 WWL27 VDDH VSS etaram_rowdrv
XROW28 pa0 pb3 pc1 RWLEN WWLEN RWL28 WWL28 VDDH VSS etaram_rowdrv
XROW29 pa1 pb3 pc1 RWLEN WWLEN RWL29 WWL29 VDDH VSS etaram_rowdrv
XROW30 pa2 pb3 pc1 RWLEN WWLEN RWL30 WWL30 VDDH VSS etaram_rowdrv
XROW31 pa3 pb3 pc1 RWLEN WWLEN RWL31 WWL31 VDDH VSS etaram_rowdrv
XROW32 pa0 pb0 pc2 RWLEN WWLEN RWL32 WWL32 VDDH VSS etaram_rowdrv
XROW33 pa1 pb0 pc2 RWLEN WWLEN RWL33 WWL33 VDDH VSS etaram_rowdrv
XROW34 pa2 pb0 pc2 RWLEN WWLEN RWL34 WWL34 VDDH VSS etaram_rowdrv
XROW35 pa3 pb0 pc2 RWLEN WWLEN RWL35 WWL35 VDDH VSS etaram_rowdrv
XROW36 pa0 pb1 pc2 RWLEN WWLEN RWL36 WWL36 VDDH VSS etaram_rowdrv
XROW37 pa1 pb1 pc2 RWLEN WWLEN RWL37 WWL37 VDDH VSS etaram_rowdrv
XROW38 pa2 pb1 pc2 RWLEN WWLEN RWL38 WWL38 VDDH VSS etaram_rowdrv
XROW39 pa3 pb1 pc2 RWLEN WWLEN RWL39 WWL39 VDDH VSS etaram_rowdrv
XROW40 pa0 pb2 pc2 RWLEN WWLEN RWL40 WWL40 VDDH VSS etaram_rowdrv
XROW41 pa1 pb2 pc2 RWLEN WWLEN RWL41 WWL41 VDDH VSS etaram_rowdrv
XROW42 pa2 pb2 pc2 RWLEN WWLEN RWL42 WWL42 VDDH VSS etaram_rowdrv
XROW43 pa3 pb2 pc2 RWLEN WWLEN RWL43 WWL43 VDDH VSS etaram_rowdrv
XROW44 pa0 pb3 pc2 RWLEN WWLEN RWL44 WWL44 VDDH VSS etaram_rowdrv
XROW45 pa1 pb3 pc2 RWLEN WWLEN RWL45 WWL45 VDDH VSS etaram_rowdrv
XROW46 pa2 pb3 pc2 RWLEN WWLEN RWL46 WWL46 VDDH VSS etaram_rowdrv
XROW47 pa3 pb3 pc2 RWLEN WWLEN RWL47 WWL47 VDDH VSS etaram_rowdrv
XROW48 pa0 pb0 pc3 RWLEN WWLEN RWL48 WWL48 VDDH VSS etaram_rowdrv
XROW49 pa1 pb0 pc3 RWLEN WWLEN RWL49 WWL49 VDDH VSS etaram_rowdrv
XROW50 pa2 pb0 pc3 RWLEN WWLEN RWL50 WWL50 VDDH VSS etaram_rowdrv
XROW51 pa3 pb0 pc3 RWLEN WWLEN RWL51 WWL51 VDDH VSS etaram_rowdrv
XROW52 pa0 pb1 pc3 RWLEN WWLEN RWL52 WWL52 VDDH VSS etaram_rowdrv
XROW53 pa1 pb1 pc3 RWLEN WWLEN RWL53 WWL53 VDDH VSS etaram_rowdrv
XROW54 pa2 pb1 pc3 RWLEN WWLEN RWL54 WWL54 VDDH VSS etaram_rowdrv
XROW55 pa3 pb1 pc3 RWLEN WWLEN RWL55 WWL55 VDDH VSS etaram_rowdrv
XROW56 pa0 pb2 pc3 RWLEN WWLEN RWL56 WWL56 VDDH VSS etaram_rowdrv
XROW57 pa1 pb2 pc3 RWLEN WWLEN RWL57 WWL57 VDDH VSS etaram_rowdrv
XROW58 pa2 pb2 pc3 RWLEN WWLEN RWL58 WWL58 VDDH VSS etaram_rowdrv
XROW59 pa3 pb2 pc3 RWLEN WWLEN RWL59 WWL59 VDDH VSS etaram_rowdrv
XROW60 pa0 pb3 pc3 RWLEN WWLEN RWL60 WWL60 VDDH VSS etaram_rowdrv
XROW61 pa1 pb3 pc3 RWLEN WWLEN RWL61 WWL61 VDDH VSS etaram_rowdrv
XROW62 pa2 pb3 pc3 RWLEN WWLEN RWL62 WWL62 VDDH VSS etaram_rowdrv
XROW63 pa3 pb3 pc3 RWLEN WWLEN RWL63 WWL63 VDDH VSS etaram_rowdrv
XROW64 pa0 pb0 pc4 RWLEN WWLEN RWL64 WWL64 VDDH VSS etaram_rowdrv
XROW65 pa1 pb0 pc4 RWLEN WWLEN RWL65 WWL65 VDDH VSS etaram_rowdrv
XROW66 pa2 pb0 pc4 RWLEN WWLEN RWL66 WWL66 VDDH VSS etaram_rowdrv
XROW67 pa3 pb0 pc4 RWLEN WWLEN RWL67 WWL67 VDDH VSS etaram_rowdrv
XROW68 pa0 pb1 pc4 RWLEN WWLEN RWL68 WWL68 VDDH VSS etaram_rowdrv
XROW69 pa1 pb1 pc4 RWLEN WWLEN RWL69 WWL69 VDDH VSS etaram_rowdrv
XROW70 pa2 pb1 pc4 RWLEN WWLEN RWL70 WWL70 VDDH VSS etaram_rowdrv
XROW71 pa3 pb1 pc4 RWLEN WWLEN RWL71 WWL71 VDDH VSS etaram_rowdrv
XROW72 pa0 pb2 pc4 RWLEN WWLEN RWL72 WWL72 VDDH VSS etaram_rowdrv
XROW73 pa1 pb2 pc4 RWLEN WWLEN RWL73 WWL73 VDDH VSS etaram_rowdrv
XROW74 pa2 pb2 pc4 RWLEN WWLEN RWL74 WWL74 VDDH VSS etaram_rowdrv
XROW75 pa3 pb2 pc4 RWLEN WWLEN RWL75 WWL75 VDDH VSS etaram_rowdrv
XROW76 pa0 pb3 pc4 RWLEN WWLEN RWL76 WWL76 VDDH VSS etaram_rowdrv
XROW77 pa1 pb3 pc4 RWLEN WWLEN RWL77 WWL77 VDDH VSS etaram_rowdrv
XROW78 pa2 pb3 pc4 RWLEN WWLEN RWL78 WWL78 VDDH VSS etaram_rowdrv
XROW79 pa3 pb3 pc4 RWLEN WWLEN RWL79 WWL79 VDDH VSS etaram_rowdrv
XROW80 pa0 pb0 pc5 RWLEN WWLEN RWL80 WWL80 VDDH VSS etaram_rowdrv
XROW81 pa1 pb0 pc5 RWLEN WWLEN RWL81 WWL81 VDDH VSS etaram_rowdrv
XROW82 pa2 pb0 pc5 RWLEN WWLEN RWL82 WWL82 VDDH VSS etaram_rowdrv
XROW83 pa3 pb0 pc5 RWLEN WWLEN RWL83 WWL83 VDDH VSS etaram_rowdrv
XROW84 pa0 pb1 pc5 RWLEN WWLEN RWL84 WWL84 VDDH VSS etaram_rowdrv
XROW85 pa1 pb1 pc5 RWLEN WWLEN RWL85 WWL85 VDDH VSS etaram_rowdrv
XROW86 pa2 pb1 pc5 RWLEN WWLEN RWL86 WWL86 VDDH VSS etaram_rowdrv
XROW87 pa3 pb1 pc5 RWLEN WWLEN RWL87 WWL87 VDDH VSS etaram_rowdrv
XROW88 pa0 pb2 pc5 RWLEN WWLEN RWL88 WWL88 VDDH VSS etaram_rowdrv
XROW89 pa1 pb2 pc5 RWLEN WWLEN RWL89 WWL89 VDDH VSS etaram_rowdrv
XROW90 pa2 pb2 pc5 RWLEN WWLEN RWL90 WWL90 VDDH VSS etaram_rowdrv
XROW91 pa3 pb2 pc5 RWLEN WWLEN RWL91 WWL91 VDDH VSS etaram_rowdrv
XROW92 pa0 pb3 pc5 RWLEN WWLEN RWL92 WWL92 VDDH VSS etaram_rowdrv
XROW93 pa1 pb3 pc5 RWLEN WWLEN RWL93 WWL93 VDDH VSS etaram_rowdrv
XROW94 pa2 pb3 pc5 RWLEN WWLEN RWL94 WWL94 VDDH VSS etaram_rowdrv
XROW95 pa3 pb3 pc5 RWLEN WWLEN RWL95 WWL95 VDDH VSS etaram_rowdrv
XROW96 pa0 pb0 pc6 RWLEN WWLEN RWL96 WWL96 VDDH VSS etaram_rowdrv
XROW97 pa1 pb0 pc6 RWLEN WWLEN RWL97 WWL97 VDDH VSS etaram_rowdrv
XROW98 pa2 pb0 pc6 RWLEN WWLEN RWL98 WWL98 VDDH VSS etaram_rowdrv
XROW99 pa3 pb0 pc6 RWLEN WWLEN RWL99 WWL99 VDDH VSS etaram_rowdrv
XROW100 pa0 pb1 pc6 RWLEN WWLEN RWL100 WWL100 VDDH VSS etaram_rowdrv
XROW101 pa1 pb1 pc6 RWLEN WWLEN RWL101 WWL101 VDDH VSS etaram_rowdrv
XROW102 pa2 pb1 pc6 RWLEN WWLEN RWL102 WWL102 VDDH VSS etaram_rowdrv
XROW103 pa3 pb1 pc6 RWLEN WWLEN RWL103 WWL103 VDDH VSS etaram_rowdrv
XROW104 pa0 pb2 pc6 RWLEN WWLEN RWL104 WWL104 VDDH VSS etaram_rowdrv
XROW105 pa1 pb2 pc6 RWLEN WWLEN RWL105 WWL105 VDDH VSS etaram_rowdrv
XROW106 pa2 pb2 pc6 RWLEN WWLEN RWL106 WWL106 VDDH VSS etaram_rowdrv
XROW107 pa3 pb2 pc6 RWLEN WWLEN RWL107 WWL107 VDDH VSS etaram_rowdrv
XROW108 pa0 pb3 pc6 RWLEN WWLEN RWL108 WWL108 VDDH VSS etaram_rowdrv
XROW109 pa1 pb3 pc6 RWLEN WWLEN RWL109 WWL109 VDDH VSS etaram_rowdrv
XROW110 pa2 pb3 pc6 RWLEN WWLEN RWL110 WWL110 VDDH VSS etaram_rowdrv
XROW111 pa3 pb3 pc6 RWLEN WWLEN RWL111 WWL111 VDDH VSS etaram_rowdrv
XROW112 pa0 pb0 pc7 RWLEN WWLEN RWL112 WWL112 VDDH VSS etaram_rowdrv
XROW113 pa1 pb0 pc7 RWLEN WWLEN RWL113 WWL113 VDDH VSS etaram_rowdrv
XROW114 pa2 pb0 pc7 RWLEN WWLEN RWL114 WWL114 VDDH VSS etaram_rowdrv
XROW115 pa3 pb0 pc7 RWLEN WWLEN RWL115 WWL115 VDDH VSS etaram_rowdrv
XROW116 pa0 pb1 pc7 RWLEN WWLEN RWL116 WWL116 VDDH VSS etaram_rowdrv
XROW117 pa1 pb1 pc7 RWLEN WWLEN RWL117 WWL117 VDDH VSS etaram_rowdrv
XROW118 pa2 pb1 pc7 RWLEN WWLEN RWL118 WWL118 VDDH VSS etaram_rowdrv
XROW119 pa3 pb1 pc7 RWLEN WWLEN RWL119 WWL119 VDDH VSS etaram_rowdrv
XROW120 pa0 pb2 pc7 RWLEN WWLEN RWL120 WWL120 VDDH VSS etaram_rowdrv
XROW121 pa1 pb2 pc7 RWLEN WWLEN RWL121 WWL121 VDDH VSS etaram_rowdrv
XROW122 pa2 pb2 pc7 RWLEN WWLEN RWL122 WWL122 VDDH VSS etaram_rowdrv
XROW123 pa3 pb2 pc7 RWLEN WWLEN RWL123 WWL123 VDDH VSS etaram_rowdrv
XROW124 pa0 pb3 pc7 RWLEN WWLEN RWL124 WWL124 VDDH VSS etaram_rowdrv
XROW125 pa1 pb3 pc7 RWLEN WWLEN RWL125 WWL125 VDDH VSS etaram_rowdrv
XROW126 pa2 pb3 pc7 RWLEN WWLEN RWL126 WWL126 VDDH VSS etaram_rowdrv
XROW127 pa3 pb3 pc7 RWLEN WWLEN RWL127 WWL127 VDDH VSS etaram_rowdrv

* Replica row, always selected
XREPLICA VDDH VDDH VDDH RWLEN_R WWLEN_R RWLR WWLR VDDH VSS etaram_rowdrv

.ends etaram_decoder
