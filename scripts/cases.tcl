# case files run in a safe interpreter and may only set these
proc read_case {path} {
    if {![file readable $path]} {
        error "case file $path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sandbox [interp create -safe]
    set preset [$sandbox eval {info vars}]
