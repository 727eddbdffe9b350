.subckt pad a
.ends pad
