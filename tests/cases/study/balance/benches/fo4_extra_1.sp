* FO4 stand-in bench of a cell outside the list
.end
