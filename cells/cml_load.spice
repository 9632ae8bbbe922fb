* CML load unit
.subckt cml_load TOP MID BOT VSS
* two equal 500 ohm segments of the kit's characterized 2.85 um res_high_po, the model that Magic
* extracts from the drawn core, so every load here shares the core's spread and temperature drift
XR1 TOP MID VSS sky130_fd_pr__res_high_po_2p85 l=3.17
XR2 MID BOT VSS sky130_fd_pr__res_high_po_2p85 l=3.17
.ends cml_load
