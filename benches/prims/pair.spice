* systematic offset of the test pair aartil_pair_t
* ----------------------------------------------------------------------------
* pair.spice  Offset of the test pair at equal drain currents
* ----------------------------------------------------------------------------

x1 inn inp n1 n2 tail vss aartil_pair_t

* ============================================================================
* Drains
* ============================================================================
* The OTA's diode loads hold n1 and n2 one pfet gate-source voltage, about
* 1.2 V, under vdd, so both drains are held there by one source.
Vdrain   drain   0       {vdd - 1.2}
Vn1      drain   n1      0
Vn2      drain   n2      0

* ============================================================================
* Tail and inputs
* ============================================================================
Vss      vss     0       0
Itail    tail    vss     16u
Vinn     inn     0       1.65

* ============================================================================
* Servo
* ============================================================================
* Bservo integrates the difference of the drain currents on Cservo, and
* Eservo adds the integral to inn, so inp settles where the currents are
* equal. The loop is run as a transient from inp = inn, because an operating
* point finds the same balance whatever the sign of the loop.
* The time constant is Cservo/gm, under 0.1 us for a pair of 0.1 mS or more.
Bservo   0       servo   I = i(Vn1) - i(Vn2)
Cservo   servo   0       10p
Eservo   inp     inn     servo   0       1
.ic v(servo)=0

.control
set num_threads=1

* servo from inp = inn
tran 10n 10u

* offset at the end
let vos = v(inp) - v(inn)
let last = length(vos) - 1
let vos_signed_uv = vos[last]*1e6

* settling over the second half
* The change over the second half is added to the magnitude, so a servo that
* has not settled reads high, never low.
let late = time ge time[last]/2
let settle_uv = vecmax(abs(vos - vos[last])*late)*1e6
let vos_uv = abs(vos_signed_uv) + settle_uv
print vos_signed_uv
print settle_uv
print vos_uv
.endc

.end
