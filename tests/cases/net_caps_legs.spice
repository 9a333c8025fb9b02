* Two-port stand-in for the leg block

.subckt legs pad g0 VDDIO VSSD
.ends legs
