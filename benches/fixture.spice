* watcg bench fixture

* 50 ohm source at the circuit temperature, DC block, bond wire, pad
.subckt fixture_input emf rfin vss cblock=47p
Rsource emf src 50
Cblock src board {cblock}
Lbond board rfin 1n
Cpad rfin vss 150f
.ends

* mixer input behind its own coupling capacitor
.subckt fixture_load rfout vss
Ccouple rfout mix 50p
Cmix mix vss 400f
Rmix mix vss 2k
.ends

* bond wire on each rail, board supply to the chip's vdd and vss
.subckt fixture_supply board_vdd board_vss chip_vdd chip_vss lrail=1n
Lvdd board_vdd chip_vdd {lrail}
Lvss board_vss chip_vss {lrail}
.ends
