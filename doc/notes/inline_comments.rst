==================================
Inline comments in ngspice netlists
==================================

A `*` after a device line is not a comment in ngspice. On an R line it stops
the netlist with "unknown parameter", and on an X line the words are silently
taken as extra parameters. Every sizing note beside a device uses `$`.
