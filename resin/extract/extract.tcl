# Flat RC extraction of one block, with the nets named in RESIN_IGNORE kept as plain nodes.
# Magic runs this with the kit's magicrc; the driver script in resin/extract writes the GDS.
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

# resistance on every net but the ignored ones, as signoff extracts it otherwise
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
foreach net $env(RESIN_IGNORE) {
    extresist ignore $net
}
extresist all
ext2spice extresist on
ext2spice -o $env(RESIN_OUT)
puts "RESIN EXTRACTION DONE"
quit -noprompt
