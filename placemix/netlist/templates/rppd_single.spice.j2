* {{ cell }}: one rppd between two shorted dummies
.subckt {{ cell }} A1 A2 VSS
XRA A1 A2 VSS rppd w={{ width }}u l={{ length }}u b={{ bends }}
XRD1 VSS VSS VSS rppd w={{ width }}u l={{ length }}u b={{ bends }}
XRD2 VSS VSS VSS rppd w={{ width }}u l={{ length }}u b={{ bends }}
.ends {{ cell }}
