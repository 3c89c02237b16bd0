# Capacitance-only flat extraction of a block whose p-taps were taken out, so that the
# substrate stays a node of its own (VSUBS) and is not merged into vss.
crashbackups stop
drc off
gds read $env(RESIN_GDS)
load $env(RESIN_CELL)
select top cell
expand

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
port makeall
extract all
ext2spice -o $env(RESIN_OUT)
puts "RESIN EXTRACTION DONE"
quit -noprompt
