# Cut a kit netlist into one file per cell
# usage: awk -v out=FOLDER -f scripts/cut_cells.awk KIT.sp
# Each file holds the cell's PM_<cell>%<net> parasitic subcircuits, then the cell, as the kit writes them.

function fail(message) {
    print FILENAME ":" FNR ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    if (out == "") {
        print "cut_cells.awk: set out=FOLDER" > "/dev/stderr"
        failed = 1
        exit 1
    }
}

tolower($1) == ".subckt" {
    if (name != "") fail("subcircuit " $2 " opens inside " name)
    name = $2
    block = ""
}

name != "" { block = block $0 "\n" }

tolower($1) == ".ends" {
    if (name == "") fail(".ends with no .subckt")

    # keep parasitic children until their cell closes
    if (name ~ /^PM_/) {
        children = children block
        owners = owners " " name
    } else {
        count = split(owners, list, " ")
        for (k = 1; k <= count; k++)
            if (index(list[k], "PM_" name "%") != 1) fail("child " list[k] " does not belong to " name)
        source = FILENAME
        sub(/.*\//, "", source)
        file = out "/" name ".sp"
        printf "* %s, cut from %s by make netlists\n", name, source > file
        printf "%s%s", children, block > file
        close(file)
        cells++
        children = ""
        owners = ""
    }
    name = ""
}

END {
    if (failed) exit 1
    if (name != "") fail("subcircuit " name " is never closed")
    if (owners != "") fail("children with no cell after them:" owners)
    printf "%s: %d cells written to %s\n", FILENAME, cells, out > "/dev/stderr"
}
