* cw_frontend

.subckt cw_frontend CAT VREC VDD33 VDD12 VSS PD TEST PULSE

* sense path
xbias VDD33 VSS PD33 PD33B NBIAS PBIAS cw_bias
xdivider CAT VREC VSS VMID SENSE REF VCB cw_divider
xcomparator SENSE REF VCB DETB VDD33 VSS NBIAS PBIAS PD33 PD33B cw_comparator

* sequencing
xcontrol VDD33 VDD12 VSS PD TEST DETB HEND TOUT QG ARM KEN RCH PD33 PD33B TEST33 PULSE cw_control
xholdoff VDD33 VSS NBIAS PD33 QG RCH HEND TOUT cw_holdoff

* stacks and their gates
xquench CAT QG VDD33 VSS cw_quench
xrecharge CAT VREC VSS RG KG VMID VL3 cw_recharge
xrechargegate VREC VDD33 VSS RCH KEN RG KG VMID VL3 cw_recharge_gate

* test injection
xinject CAT QG TEST33 VDD33 VSS cw_inject

.ends cw_frontend
