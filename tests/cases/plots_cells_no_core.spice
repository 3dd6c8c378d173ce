* The cells of bench trim
.subckt divider VDD VSS TAP HYS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.ends divider
