probe generator case
vcc vcc 0 1.8
xtop vcc mid 0 stage
.control
op
.endc
.end
