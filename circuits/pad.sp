.subckt pad pad vss
Cpad pad vss {150f*cap_scale} $ pad and esd
.ends pad
