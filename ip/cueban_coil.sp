.subckt cueban_coil A B l=10n q=15 f0=1.4e9
L1 A mid {l}
R1 mid B {6.2831853*f0*l/q}    ; series loss for the given Q at f0
.ends cueban_coil
