* ==============================================================================
* etaram_vgnd.spice              replica VGND generator for eight columns
* ==============================================================================
* VGND is a replica read bitline. 128 leakers pull it up as the unaccessed
* cells of a column do, and 1 + CODE quarter-cell read stacks pull it down,
* so code 3 reproduces one accessed cell.

.subckt etaram_vgnd VGND C0 C1 C2 VDDP VDDH VSS

* replica leakers, M7 of an idle cell with A held at VDDP
XL0   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell's M7
XL1   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL7   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL8   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL9   VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL10  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL11  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL12  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL13  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL14  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL15  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL16  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL17  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL18  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL19  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL20  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL21  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL22  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL23  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL24  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL25  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL26  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL27  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL28  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL29  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL30  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL31  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL32  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL33  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL34  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL35  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL36  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL37  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL38  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL39  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL40  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL41  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL42  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL43  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL44  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL45  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL46  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL47  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL48  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL49  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL50  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL51  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL52  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL53  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL54  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL55  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL56  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL57  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL58  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL59  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL60  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL61  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL62  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL63  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL64  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL65  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL66  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL67  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL68  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL69  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL70  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL71  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL72  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL73  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL74  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL75  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL76  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL77  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL78  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL79  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL80  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL81  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL82  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL83  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL84  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL85  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL86  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL87  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL88  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL89  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL90  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL91  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL92  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL93  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL94  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL95  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL96  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL97  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL98  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL99  VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL100 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL101 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL102 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL103 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL104 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL105 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL106 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL107 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL108 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL109 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL110 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL111 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL112 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL113 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL114 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL115 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL116 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL117 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL118 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL119 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL120 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL121 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL122 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL123 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL124 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL125 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL126 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL127 VDDP VSS VGND VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down stacks, nfet_01v8 switch in place of M7, M9 on, quarter M8 at the foot
XS0T VGND VDDH S0A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ always on, 1 V overdrive
XS0B S0A  VDDH S0B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as the cell's M9
XS0M S0B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter of the cell's 1.68/0.5 M8

* code bit C0, 1 stack
XS1T VGND C0 S1A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS1B S1A  VDDH S1B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS1M S1B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8

* code bit C1, 2 stacks
XS2T VGND C1 S2A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS2B S2A  VDDH S2B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS2M S2B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8
XS3T VGND C1 S3A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS3B S3A  VDDH S3B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS3M S3B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8

* code bit C2, 4 stacks
XS4T VGND C2 S4A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS4B S4A  VDDH S4B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS4M S4B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8
XS5T VGND C2 S5A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS5B S5A  VDDH S5B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS5M S5B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8
XS6T VGND C2 S6A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS6B S6A  VDDH S6B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS6M S6B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8
XS7T VGND C2 S7A VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.1218 as=0.1344 pd=1.42 ps=1.06 $ code switch on VDDH
XS7B S7A  VDDH S7B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ as M9
XS7M S7B  VDDP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5  ad=0.1344 as=0.063 pd=1.06 ps=0.72 $ quarter M8

.ends etaram_vgnd
