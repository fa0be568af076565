* {{ cell }}: shielded differential route, wiring only
.subckt {{ cell }} P N VSS
.ends {{ cell }}
