# Flat C-only extraction of a drawn block (BLOCK in the environment, run in build/pex), with parallel
# fingers merged into one device with m. signoff reads it as the block's own extraction, because
# finger by finger the array's 678 switch fingers made the codes bench several times slower.
crashbackups stop
drc off
set block $env(BLOCK)
gds read ../gds/$block.gds
load $block
cellname rename $block ${block}_drawn
select top cell
flatten $block
load $block
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $block.spice
quit -noprompt
