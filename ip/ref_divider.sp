* ref_divider: TAP at 0.97 of VREF
.subckt ref_divider VREF VSS TAP

* upper leg, 3 units
* Every unit is res_high_po_0p35 l=20, about 20.9 kOhm at tt, so the ratio is a count of equal units and
* the string draws 0.48 uA. The long body keeps the heads' own mismatch to 5% of the unit.
xru0 VREF NU1 VSS sky130_fd_pr__res_high_po_0p35 l=20
xru1 NU1 NU2 VSS sky130_fd_pr__res_high_po_0p35 l=20
xru2 NU2 TAP VSS sky130_fd_pr__res_high_po_0p35 l=20

* lower leg, 97 units
xrl0 TAP NL1 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl1 NL1 NL2 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl2 NL2 NL3 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl3 NL3 NL4 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl4 NL4 NL5 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl5 NL5 NL6 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl6 NL6 NL7 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl7 NL7 NL8 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl8 NL8 NL9 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl9 NL9 NL10 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl10 NL10 NL11 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl11 NL11 NL12 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl12 NL12 NL13 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl13 NL13 NL14 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl14 NL14 NL15 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl15 NL15 NL16 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl16 NL16 NL17 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl17 NL17 NL18 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl18 NL18 NL19 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl19 NL19 NL20 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl20 NL20 NL21 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl21 NL21 NL22 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl22 NL22 NL23 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl23 NL23 NL24 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl24 NL24 NL25 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl25 NL25 NL26 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl26 NL26 NL27 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl27 NL27 NL28 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl28 NL28 NL29 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl29 NL29 NL30 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl30 NL30 NL31 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl31 NL31 NL32 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl32 NL32 NL33 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl33 NL33 NL34 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl34 NL34 NL35 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl35 NL35 NL36 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl36 NL36 NL37 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl37 NL37 NL38 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl38 NL38 NL39 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl39 NL39 NL40 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl40 NL40 NL41 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl41 NL41 NL42 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl42 NL42 NL43 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl43 NL43 NL44 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl44 NL44 NL45 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl45 NL45 NL46 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl46 NL46 NL47 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl47 NL47 NL48 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl48 NL48 NL49 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl49 NL49 NL50 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl50 NL50 NL51 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl51 NL51 NL52 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl52 NL52 NL53 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl53 NL53 NL54 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl54 NL54 NL55 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl55 NL55 NL56 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl56 NL56 NL57 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl57 NL57 NL58 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl58 NL58 NL59 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl59 NL59 NL60 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl60 NL60 NL61 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl61 NL61 NL62 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl62 NL62 NL63 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl63 NL63 NL64 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl64 NL64 NL65 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl65 NL65 NL66 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl66 NL66 NL67 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl67 NL67 NL68 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl68 NL68 NL69 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl69 NL69 NL70 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl70 NL70 NL71 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl71 NL71 NL72 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl72 NL72 NL73 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl73 NL73 NL74 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl74 NL74 NL75 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl75 NL75 NL76 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl76 NL76 NL77 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl77 NL77 NL78 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl78 NL78 NL79 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl79 NL79 NL80 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl80 NL80 NL81 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl81 NL81 NL82 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl82 NL82 NL83 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl83 NL83 NL84 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl84 NL84 NL85 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl85 NL85 NL86 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl86 NL86 NL87 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl87 NL87 NL88 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl88 NL88 NL89 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl89 NL89 NL90 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl90 NL90 NL91 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl91 NL91 NL92 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl92 NL92 NL93 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl93 NL93 NL94 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl94 NL94 NL95 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl95 NL95 NL96 VSS sky130_fd_pr__res_high_po_0p35 l=20
xrl96 NL96 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20

* estimated wiring, until the block is drawn
cw_tap TAP VSS 10f
cw_nu1 NU1 VSS 3f
cw_nu2 NU2 VSS 3f
.ends ref_divider
