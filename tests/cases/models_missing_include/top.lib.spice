* Made-up model library whose corner file names a missing file
.lib tt
.include corner/tt.spice
.endl tt
