* phbuf input capacitance at the CML levels
.include header.spice
.include cells.spice

.param freq = 2.4e9
.csparam freq = {freq}

Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibuf vcc ibias_buf 50u
XMDB ibias_buf ibias_buf 0 0 sg13_hv_nmos w=5u l=1u

* inp high and inn low in the first copy, the reverse in the second
* The sources drive the inputs through 200 ohm, as a ring node would. Driven straight
* from the sources, an input pair's base current had no bound in the operating point's
* iterations and its self-heating failed. The resistors move the follower buffer's
* reading by 0.1% to 0.4%.
VHP hp 0 {vcc} AC 1
VLN ln 0 {vcc - 0.45}
VLP lp 0 {vcc - 0.45} AC 1
VHN hn 0 {vcc}
RHP hp hpi 200
RLN ln lni 200
RLP lp lpi 200
RHN hn hni 200
XHIGH hpi lni en outh ibias_buf vcc vdd 0 phbuf
XLOW lpi hni en outl ibias_buf vcc vdd 0 phbuf
CLH outh 0 50f
CLL outl 0 50f

.control
ac lin 1 $&freq $&freq
let cin_high_ff = -imag(i(VHP)) / (2 * pi * freq) * 1e15
let cin_low_ff = -imag(i(VLP)) / (2 * pi * freq) * 1e15
print cin_high_ff cin_low_ff
.endc
.end
