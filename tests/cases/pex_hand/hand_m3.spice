* one Metal3 track A over substrate, no device
.subckt hand_m3 A VSS
.ends hand_m3
