* core: comparator and trim DAC, the block that is drawn
.subckt core VDD VSS INP INN CLK VBN VREFP VREFN VCM PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP
Xcomparator VDD VSS INP INN AUXP AUXN CLK VBN COMP comparator
Xtrimdac VDD VSS VREFP VREFN VCM PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AUXP AUXN trimdac
.ends core
