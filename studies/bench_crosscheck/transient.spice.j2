{{ title }}
{{ header }}
.param vdd={{ vdd }}
.include {{ netlist }}
{{ elements }}
.tran {{ step }} {{ stop }} 0 {{ step }}
.save v(y) i(vz)
.end
