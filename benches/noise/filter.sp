bogvco loop filter noise at the control node

.include corner.sp

* the pump is a current source, so the node is held only by 1 Tohm to the lock voltage
vfix vhold 0 dc {vlock} ac 1
rhold vhold vctrl 1t noisy=0
xlpf vctrl 0 lpf

.control
noise v(vctrl) vfix dec 10 1e3 1e9 1
setplot noise1
write filter.raw all
.endc
.end
