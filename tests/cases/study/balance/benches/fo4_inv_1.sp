* FO4 stand-in bench of inv_1
.end
