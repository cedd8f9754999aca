load tcap
# Drop the empty start-up cell, which writeall would otherwise fail to save.
cellname delete (UNNAMED)

# TIMING CAPACITOR
# No guard ring, because guard 1 turns the device into a cap_rfcmim.
box 0um 0um 0um 0um
magic::gencell sg13g2::cap_cmim C w 17 l 17

# PORTS
# The top plate is reached on TopMetal1 through the MIM contact, and the bottom plate is Metal5.
box 1um 1um 17.2um 17.2um
paint metal6
label TC c metal6
port TC make 1
port TC class inout
port TC use signal

box 17.6um 8.6um 18.2um 9.6um
label VSS c metal5
port VSS make 2
port VSS class inout
port VSS use ground

select top cell
writeall force
gds write tcap.gds
quit -noprompt
