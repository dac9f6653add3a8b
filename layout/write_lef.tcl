# ABSTRACT OF ONE DRAWN CELL
# Only the schematic's ports become pins, because a drawn cell may carry other labels (the
# island labels PB_KRUM for its benches); every other shape goes under an obstruction.
set handle [open $env(SCHEMATIC)]
set ports {}
set inside 0
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase "^\\.subckt $env(CELL) (.*)" $line -> rest]} {
        set ports $rest
        set inside 1
    } elseif {$inside && [regexp {^\+(.*)} $line -> rest]} {
        append ports " $rest"
    } else {
        set inside 0
    }
}
close $handle
if {[llength $ports] == 0} {
    puts stderr "no .subckt $env(CELL) in $env(SCHEMATIC)"
    exit 1
}

gds read $env(GDS)
load $env(CELL)
select top cell
foreach port $ports {
    findlabel $port
    catch {port make}
}
lef write $env(LEF) -hide

# findlabel and port make only warn, so the abstract is read back for every port
set handle [open $env(LEF)]
set abstract [read $handle]
close $handle
foreach port $ports {
    if {![regexp "\n  PIN $port\n" $abstract]} {
        puts stderr "no pin $port in the abstract of $env(CELL)"
        file delete $env(LEF)
        exit 1
    }
}
if {[regexp -all "\n  PIN " $abstract] != [llength $ports]} {
    puts stderr "the abstract of $env(CELL) has pins that are no ports"
    file delete $env(LEF)
    exit 1
}
quit -noprompt
