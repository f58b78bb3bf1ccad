* THE START-UP TIMER AS IT IS AFTER START-UP, A HINT FOR THE OPERATING POINT
* The AC benches judge the DAC after its start-up: the timer's ramp at vdd and the start-up
* output cut. These nodesets only start ngspice's Newton iterations there; the operating
* point is still solved. Without them the homotopy fell back on a transient op at ss_1v7_m40,
* code 85 (bufloop), once the timer's hold was added (failures note 16).
.nodeset v(xdac.xvi.rmp)={vdd} v(xdac.xvi.vgl)=0 v(xdac.xvi.tm1)=0 v(xdac.xvi.fstb)={vdd} v(xdac.xvi.fst)=0
