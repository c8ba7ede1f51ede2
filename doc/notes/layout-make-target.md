# layout: make layout did nothing

The first planted layout fault was not caught, because `make layout`, its build step, answered "Nothing to be done": the project has a folder named layout, which make took for the target. The target is now phony and depends on the GDS, which is rebuilt whenever layout/frontend.tcl changes. The fault's copy then drew the frontend without its deep n-wells and LVS failed.
