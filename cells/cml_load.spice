* CML load unit
.subckt cml_load TOP MID BOT VSS
* two equal 500 ohm segments, 2 um wide so head and width errors stay small and equal in every load
XR1 TOP MID VSS sky130_fd_pr__res_high_po w=2 l=1.87
XR2 MID BOT VSS sky130_fd_pr__res_high_po w=2 l=1.87
.ends cml_load
