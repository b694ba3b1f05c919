function close_device() {
    if (open_device) print ".ends"
    open_device = 0
}

/^\+/ && open_device { print; next }

{ close_device() }

$1 == "XM0" || $1 == "XM1" {
    print ".subckt kagrel_" tolower(substr($1, 2)), $2, $3, $4, $5
    print
    open_device = 1
    found++
}

END {
    close_device()
    if (found != 2) {
        print "cell_devices.awk: expected XM0 and XM1, found " found + 0 > "/dev/stderr"
        exit 1
    }
}
