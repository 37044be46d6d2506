* a corner's header without models, for decks of plain devices
.temp 85
.param vdd=1.32
