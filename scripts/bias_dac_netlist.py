"""Writes spice/bias_dac.spice: the repeated sinks of the load-bias DAC are listed one instance each."""

from pathlib import Path

# The replica is SCALE ring load fingers at the load's own current density, so every DAC current is SCALE
# times that of one finger. A single replica finger was the largest share of the frequency's mismatch.
SCALE = 4
# groups of four tail copies, each group into a diode of three tail fingers
COPY_GROUPS = 2
MULTIPLE = f"m={SCALE} mult={SCALE}"
SINK = f"sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 {MULTIPLE}"
REFERENCE = "sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"
# The LSB, 20 uA a finger over GATE_DIODE_UNITS, sets code 63. A larger one drops the swing at ss_hot below
# 0.8 Vpp, a smaller one leaves code 63 under 3670 MHz with slow devices at 1.9 V. Two mirror copies rather
# than one keep the diode a large share of dac_gate, so that the node settles within a 16-cycle sample.
GATE_DIODE_UNITS = 25
GATE_COPIES = 2
BITS = 6

HEAD = """\
* bias_dac: load and tail bias DAC (written by scripts/bias_dac_netlist.py, edit that instead)
.subckt bias_dac_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 leaks 25 nA/um at ff_hot
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends bias_dac_inverter

.subckt bias_dac IREF BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VBP VBN VBX VDD VSS

* enable
Xenable BIAS_EN enable_b VDD VSS bias_dac_inverter
XMiref IREF BIAS_EN VBR VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ passes 20 uA at ss_cold with the pin below 1.3 V, 0.4 nA off at ff_hot
XMvbr_off VBR enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L so it steals no IREF when off
XMvbx_off VBX enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the buffer bias when off
XMvbn_off VBN enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the tail bias when off
XMgate_off dac_gate enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L so it steals no DAC current when off

* PMOS gates parked at VDD
* A floating PMOS gate node rises only on its diode's subthreshold current, for tens of microseconds
* after BIAS_EN falls, and until then the copies on it conduct into the nodes parked at VSS.
XMvbp_up VBP BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5 leaks nothing into the sample
XMmirror_up mirror BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvbp_up
XMbuffer_up buffer_mirror BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMvbp_up

* reference diode, four long devices at 5 uA
* The offset and both copies below are the same W=2 L=4 device, because the offset sets the whole
* tuning range and a few W=1 L=0.5 units moved it by up to 12% between mismatch samples.
XMref0 VBR VBR VSS VSS {ref} $ 8 um2 for matching
XMref1 VBR VBR VSS VSS {ref}
XMref2 VBR VBR VSS VSS {ref}
XMref3 VBR VBR VSS VSS {ref}

* VBR start-up kick
* The offset hangs 76 reference devices on VBR, which IREF alone would charge in about 250 ns. XMvbr_kick
* charges VBR from VDD until four reference devices draw more than the load's 8 uA, which happens at 40% of
* their final current. Above that, vbr_kick sits near VSS and only IREF drives VBR.
{vbr_detect}
XMvbr_load vbr_kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMload
XMvbr_kick_off vbr_kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMvbr_kick VDD vbr_kick VBR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 for leakage in standby

* offset, 19 reference devices, each {scale} in parallel ({offset_current} uA)
XMoffset_on VBP VDD offset_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 {multiple} $ always on, matches the bit switches' drop
{offset}

* copy to the DAC gate, 20 uA halved by the mirror
{copy_gate}
XMmirror1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2, its mismatch moves every bit
XMmirror2 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XMmirror1
XMsource dac_gate mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 {source_multiple} $ 10 uA a copy

* copy to the buffer bias, 20 uA mirrored five times into one tail finger
{copy_buffer}
XMbuffer_mirror buffer_mirror buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMmirror1
XMbuffer_source VBX buffer_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ five fingers of XMbuffer_mirror, 100 uA
XMunit VBX VBX VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of every buffer tail, keep as is

* start-up kick
* XMkick charges VBX and its hold capacitor from VDD until VBX passes the detector trip, which the load current
* sets about 0.1 V below the final VBX. Above the trip, kick sits near VSS and only the copy drives VBX.
XMdetect kick VBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 18 uA at the final VBX
XMload kick enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 8 uA, well under the detector current
XMkick_off kick enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMkick VDD kick VBX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges 8 pF to 0.8 V in about 100 ns
"""

REPLICA = """
* load replica and tail copies
* The ring load is 10 replica fingers and the ring tail 12 fingers, so with four copies for each replica finger
* into three tail fingers the load's saturation current is 0.63 of the tail current at every corner and code.
XMreplica VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 {multiple} $ ring load fingers at the load's own current density
{copies}

Cwire_VBP VBP VSS 20f $ wire estimate
Cwire_VBN VBN VSS 20f $ wire estimate
Cwire_VBX VBX VSS 20f $ wire estimate
.ends bias_dac
"""


def tail_copies():
    # The copies' spread moves the tails against the loads, so there are twice the four that the ratio needs.
    lines = []
    for group in range(COPY_GROUPS):
        for index in range(4):
            comment = " $ same as XMreplica" if group == index == 0 else ""
            lines.append(f"XMtail_copy{4 * group + index} VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58{comment}")
        comment = " $ three fingers of a ring tail" if group == 0 else ""
        lines.append(f"XMtail_diode{group} VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16{comment}")
    return "\n".join(lines)


def sink(name, drain):
    return f"{name} {drain} dac_gate VSS VSS {SINK}"


TAIL = REPLICA.format(multiple=MULTIPLE, copies=tail_copies())


def repeated(prefix, drain, count, multiple=""):
    return "\n".join(f"{prefix}{index} {drain} VBR VSS VSS {REFERENCE}{multiple}" for index in range(count))


def netlist():
    source_multiple = f"m={GATE_COPIES * SCALE} mult={GATE_COPIES * SCALE}"
    lines = [HEAD.format(ref=REFERENCE, multiple=MULTIPLE, source_multiple=source_multiple,
                         scale=SCALE, offset_current=95 * SCALE,
                         offset=repeated("XMoffset", "offset_mid", 19, " " + MULTIPLE),
                         vbr_detect=repeated("XMvbr_detect", "vbr_kick", 4),
                         copy_gate=repeated("XMcopy_gate", "mirror", 4),
                         copy_buffer=repeated("XMcopy_buffer", "buffer_mirror", 4))]
    lines.append(f"* DAC gate diode, {GATE_DIODE_UNITS} LSB sinks at {10 * GATE_COPIES * SCALE} uA")
    lines.append("* Every sink is the same long device, repeated, so the ratios hold without layout effects")
    lines.append("* and each copy has its own mismatch. The diode is wired like a bit (sinks, then an on switch).")
    lines.append(f"XMdiode_on dac_gate VDD diode_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 {MULTIPLE} $ always on, matches the bit switches' drop")
    for index in range(GATE_DIODE_UNITS):
        comment = " $ W=0.5 L=8 puts the midscale step within 0.4 LSB at 3 sigma" if index == 0 else ""
        lines.append(sink(f"XMdiode{index}", "diode_mid") + comment)
    lines.append("")
    lines.append("* code complements")
    for bit in range(BITS):
        lines.append(f"Xcode{bit} CODE{bit} code{bit}_b VDD VSS bias_dac_inverter")
    lines.append("")
    lines.append("* binary bits, 2^k LSB each")
    for bit in range(BITS):
        width = SCALE * max(0.42, 0.42 * 2 ** max(0, bit - 2))
        nodes = f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"
        lines.append(f"XMbit{bit}_on VBP CODE{bit} bit{bit}_mid VSS sky130_fd_pr__nfet_01v8 w={width:.2f} l=0.15 {nodes} $ steers into the replica")
        lines.append(f"XMbit{bit}_off VDD code{bit}_b bit{bit}_mid VSS sky130_fd_pr__nfet_01v8 w={width:.2f} l=0.15 {nodes} $ dumps to VDD, keeps the sinks in saturation")
        for index in range(2 ** bit):
            lines.append(sink(f"XMbit{bit}_{index}", f"bit{bit}_mid"))
    lines.append(TAIL)
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("spice", "bias_dac.spice").write_text(netlist())
