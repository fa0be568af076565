* {{ cell }}: cross-coupled npn13G2 quad, every device in two halves
.subckt {{ cell }} IFP IFN LOP LON RFP RFN VSS
XQ5A IFP LOP RFP VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ5B IFP LOP RFP VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ6A IFN LON RFP VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ6B IFN LON RFP VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ7A IFP LON RFN VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ7B IFP LON RFN VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ8A IFN LOP RFN VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
XQ8B IFN LOP RFN VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
* row-end dummies
{% for index in range(1, 5) %}
XD{{ index }} VSS VSS VSS VSS npn13G2 Nx={{ half }} le=0.9u we=0.07u
{% endfor %}
.ends {{ cell }}
