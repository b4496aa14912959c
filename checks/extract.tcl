# Run inside Magic with CHECK_CELL set, after checks/flatten.py has written
# build/check/CELL/CELL_flat.gds. Both reads start from the GDS that make
# wrote, so the checks judge the layout that signoff judges.
set cell $env(CHECK_CELL)
set out [file join build check $cell]

if {[catch {
    cd $out
    gds read [file join .. .. gds $cell.gds]
    if {[cellname list exists $cell] eq 0} {
        error "the GDS holds no cell $cell"
    }
    load $cell -silent
    save $cell

    gds read ${cell}_flat.gds
    if {[cellname list exists ${cell}_flat] eq 0} {
        error "the flat GDS holds no cell ${cell}_flat"
    }
    load ${cell}_flat -silent
    select top cell
    extract no all
    extract all
    save ${cell}_flat
} message]} {
    puts stderr "extract: $cell: $message"
    exit 1
}
exit 0
