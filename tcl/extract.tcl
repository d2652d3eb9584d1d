# INPUTS FROM etalon-drift extract
set gds $::env(ETALON_GDS)
set out $::env(ETALON_OUT)
set cells $::env(ETALON_CELLS)

# READ THE LIBRARY ONCE
gds read $gds
set known [cellname list allcells]

foreach cell $cells {
    # load would make an empty cell of a name the GDS does not hold
    if {[lsearch -exact $known $cell] < 0} {
        puts "etalon-drift: cell $cell is not in $gds"
        continue
    }
    load $cell
    select top cell

    # EXTRACT
    extract path $out
    extract all

    # LVS NETLIST
    ext2spice lvs
    ext2spice -p $out -o $out/$cell.lvs.spice

    # WIRING CAPACITANCE, NO RESISTANCE
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -p $out -o $out/$cell.cap.spice
    puts "etalon-drift: extracted $cell"
}
quit -noprompt
