* ls_up flip point on the cell's own latch
.include cells/ls_up.sp

.option method=gear

* supplies shared by both copies
Vvdd vdd 0 {vdd}
Vvlogic vlogic 0 {vlogic}

* pull-up alone: in low, so XMN1 is off
Vin_up in_up 0 0
XUP in_up 0 out_up outb_up vlogic vdd 0 ls_up

* pull-up against pull-down: in at vlogic
Vin_down in_down 0 {vlogic}
XDOWN in_down 0 out_down outb_down vlogic vdd 0 ls_up

* latch nodes held at the flip point
* q at 0 V turns XMP1 fully on, and qb at vdd/2 is where the latch decides.
Vq_up xup.q 0 0
Vqb_up xup.qb 0 {vdd/2}
Vq_down xdown.q 0 0
Vqb_down xdown.qb 0 {vdd/2}

* short settle from zero
* The currents are read at the end of a transient, because a failed operating
* point would fall back to a transient without saying so.
.tran 0.1n 100n 0 0.5n uic

* currents into qb: the pull-up alone, then the pull-up less the pull-down
.meas tran qb_up find i(Vqb_up) at=100n
.meas tran qb_down find i(Vqb_down) at=100n
.meas tran pullup_ua param='qb_up*1e6'
.meas tran pulldown_ua param='(qb_up-qb_down)*1e6'
.meas tran ratio param='(qb_up-qb_down)/qb_up'

.end
