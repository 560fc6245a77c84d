* Deck that never ends, for the time-out guard
.control
let n = 0
while n lt 1
end
.endc
.end
