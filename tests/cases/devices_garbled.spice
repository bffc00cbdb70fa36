xschem: cannot open symbol sky130_fd_pr/pfet_01v8.sym
Error in startup script: invalid command name "netlist"
    while executing
"netlist -o build/xs"
