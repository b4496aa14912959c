# Run inside Magic with CHECK_CELL set: flattens build/mag/CELL.mag and
# extracts the flat copy into build/check/CELL/ (CELL_flat.mag and .ext).
set cell $env(CHECK_CELL)
set out [file join build check $cell]
file delete -force $out
file mkdir $out

path search [concat leaves [path search]]
if {[catch {
    load [file join build mag $cell] -silent
    select top cell
    # leaf port labels would name nets by the leaf's terminal names
    flatten ${cell}_flat
    load ${cell}_flat -silent
    select top cell
    cd $out
    extract no all
    extract all
    save ${cell}_flat
} message]} {
    puts stderr "extract: $cell: $message"
    exit 1
}
exit 0
