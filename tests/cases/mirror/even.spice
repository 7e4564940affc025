* Equal sense nodes, written without a subcircuit
Cw0 S VSS 1.5f
Cw1 S SN 0.2f
Cw2 SN VSS 1.5f
