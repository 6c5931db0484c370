* -----------------------------------------------------------------------------
* stress_wells.spice   an n-well and an isolated p-well on bench nets
* -----------------------------------------------------------------------------

xwells_nwell well 0 nwell_wells
xwells_iso pwell iso 0 iso_wells

.subckt nwell_wells W SUB
xW W SUB ddnwpsub ab=10p pb=13u
.ends

.subckt iso_wells MID ISO SUB
xISO MID ISO SUB isolbox ab=44p pb=27u aw=12p pw=14u
.ends
