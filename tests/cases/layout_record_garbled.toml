# Winner record whose drawn table was cut off and mistyped

[drawn]
ctg_side     = 6.47e-06
ctd_side     = "6.69 um"
ca_port_side = 2.03e-06
ca_gate_side = 
