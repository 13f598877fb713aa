* Hash stand-in for an inverter that the deck's own subcircuit uses
.subckt inverter a y
.ends
