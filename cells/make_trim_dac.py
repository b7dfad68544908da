"""Type out cells/trim_dac.spice: 31 unit cells and a half cell on one PMOS current divider."""
import sys

UNITS = 31
PUNIT = "sg13_lv_pmos w=1u l=4u ng=1"
NUNIT = "sg13_lv_nmos w=0.5u l=8u ng=1"
SWITCH = "sg13_lv_nmos w=0.3u l=0.5u ng=1"
DRIVER_P = "sg13_lv_pmos w=0.15u l=0.5u ng=1"
DRIVER_N = "sg13_lv_nmos w=0.15u l=0.13u ng=1"


def main(path):
    ports = ["VDD", "VSS"] + [f"T{i}" for i in range(UNITS)] + ["HALF", "S1P", "S1N", "NBIAS"]
    lines = ["* trim current DAC", "* typed out by cells/make_trim_dac.py", ""]
    lines.append(".subckt trim_dac " + " ".join(ports[:12]))
    for start in range(12, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines.append("")

    # local PMOS reference
    lines += [
        "* PMOS reference",
        "* A quarter of the NBIAS unit current feeds a PMOS diode, so the divider sources current",
        "* from VDD and its cells keep 0.3 V or more of VSD above the first-stage nodes.",
        f"XMR0 PREF NBIAS MRN1 VSS {NUNIT} ; four NBIAS units in series, a quarter of a unit",
        f"XMR1 MRN1 NBIAS MRN2 VSS {NUNIT} ; below saturation by design, as the two below",
        f"XMR2 MRN2 NBIAS MRN3 VSS {NUNIT}",
        f"XMR3 MRN3 NBIAS VSS VSS {NUNIT}",
        f"XMPD PREF PREF VDD VDD {PUNIT} ; PMOS diode, one bias unit",
        "",
    ]

    # divider foot
    lines += [
        "* divider foot",
        "* The foot and the cells form one composite device on PREF, so the total follows the",
        "* PMOS diode. The foot runs below saturation by design.",
        "XMFOOT SPLIT PREF VDD VDD sg13_lv_pmos w=3u l=4u ng=3 ; three units",
        f"XMFT0 SPLIT PREF FT1 VDD {PUNIT} ; a third of a unit beside them sets 3 times the diode",
        f"XMFT1 FT1 PREF FT2 VDD {PUNIT}",
        f"XMFT2 FT2 PREF VDD VDD {PUNIT}",
        "",
    ]

    # unit cells
    for i in range(UNITS):
        lines += [
            f"* cell {i}",
            f"XMU{i} D{i} PREF SPLIT VDD {PUNIT} ; one bias unit, 4 um2 for 6 % current match",
            f"XMN{i} D{i} T{i} S1N VSS {SWITCH} ; into S1N when T{i} is high, same sign as a sink on S1P",
            f"XMP{i} D{i} TB{i} S1P VSS {SWITCH} ; matches the S1N switch",
            f"XIP{i} TB{i} T{i} VDD VDD {DRIVER_P} ; minimum driver, long L cuts PMOS leakage",
            f"XIN{i} TB{i} T{i} VSS VSS {DRIVER_N} ; minimum L leaks least in this kit",
            "",
        ]

    # half cell
    lines += [
        "* half cell",
        f"XMH0 DH PREF HMID VDD {PUNIT} ; two units in series give half a cell",
        f"XMH1 HMID PREF SPLIT VDD {PUNIT} ; upper unit, below saturation by design",
        f"XMHN DH HALF S1N VSS {SWITCH} ; same switch as a unit cell",
        f"XMHP DH HALFB S1P VSS {SWITCH} ; matches the S1N switch",
        f"XIHP HALFB HALF VDD VDD {DRIVER_P} ; minimum driver, long L cuts PMOS leakage",
        f"XIHN HALFB HALF VSS VSS {DRIVER_N} ; minimum L leaks least in this kit",
        "",
    ]

    lines += [".ends trim_dac"]

    with open(path, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
