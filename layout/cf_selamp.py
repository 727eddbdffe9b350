# cf_selamp layout: device rows mirrored about x = 0 (P side left, N side right) under the MIM array
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/cf_selamp.py -rd out=build/gds/cf_selamp.gds [-rd png=doc/layout/cf_selamp.png]

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pcells import fail  # noqa: E402

# Devices (um): name, kind, w, l, ng, drain, gate, source, bulk
MOS = [
    ("XPB", "pmos", 8, 4, 2, "IB", "IB", "VDD", "VDD"),
    ("XPT1", "pmos", 40, 4, 20, "ITUNE", "ITUNE", "pt1", "VDD"),
    ("XPT2", "pmos", 40, 4, 20, "pt1", "ITUNE", "VDD", "VDD"),
    ("XPBN", "pmos", 4, 4, 1, "nbd", "IB", "VDD", "VDD"),
    ("XNBD", "nmos", 4, 8, 1, "nbd", "nbd", "VSS", "VSS"),
    ("XPTN1", "pmos", 16, 4, 8, "ntd", "ITUNE", "ptn1", "VDD"),
    ("XPTN2", "pmos", 16, 4, 8, "ptn1", "ITUNE", "ptn2", "VDD"),
    ("XPTN3", "pmos", 16, 4, 8, "ptn2", "ITUNE", "ptn3", "VDD"),
    ("XPTN4", "pmos", 16, 4, 8, "ptn3", "ITUNE", "VDD", "VDD"),
    ("XNTD1", "nmos", 24, 4, 12, "ntd", "ntd", "ntd1", "VSS"),
    ("XNTD2", "nmos", 24, 4, 12, "ntd1", "ntd", "ntd2", "VSS"),
    ("XNTD3", "nmos", 24, 4, 12, "ntd2", "ntd", "ntd3", "VSS"),
    ("XNTD4", "nmos", 24, 4, 12, "ntd3", "ntd", "ntd4", "VSS"),
    ("XNTD5", "nmos", 24, 4, 12, "ntd4", "ntd", "ntd5", "VSS"),
    ("XNTD6", "nmos", 24, 4, 12, "ntd5", "ntd", "VSS", "VSS"),
    ("XPVN", "pmos", 4, 4, 1, "vnc", "IB", "VDD", "VDD"),
    ("XNVN", "nmos", 0.5, 8, 1, "vnc", "vnc", "VSS", "VSS"),
    ("XNVP", "nmos", 2, 8, 1, "vpc", "nbd", "VSS", "VSS"),
    ("XNVQ", "nmos", 4, 8, 1, "vqc", "nbd", "VSS", "VSS"),
    ("XNVQC", "nmos", 4, 1, 1, "vq", "vnc", "vqc", "VSS"),
    ("XPVQ", "pmos", 2, 16, 1, "vq", "vq", "VDD", "VDD"),
    ("XPVP", "pmos", 0.3, 16, 1, "vpc", "vpc", "VDD", "VDD"),
    ("XMB1", "pmos", 64, 4, 8, "b1", "b1", "VDD", "VDD"),
    ("XMB2", "pmos", 512, 4, 64, "p2", "b1", "rb", "VDD"),
    ("XPC2", "pmos", 8, 1, 1, "b2", "bp", "p2", "VDD"),
    ("XMN11", "nmos", 4, 16, 1, "b2", "b2", "mn11", "VSS"),
    ("XMN12", "nmos", 4, 16, 1, "mn11", "b2", "mn12", "VSS"),
    ("XMN13", "nmos", 4, 16, 1, "mn12", "b2", "mn13", "VSS"),
    ("XMN14", "nmos", 4, 16, 1, "mn13", "b2", "VSS", "VSS"),
    ("XMN21", "nmos", 4, 16, 1, "m2", "b2", "mn21", "VSS"),
    ("XMN22", "nmos", 4, 16, 1, "mn21", "b2", "mn22", "VSS"),
    ("XMN23", "nmos", 4, 16, 1, "mn22", "b2", "mn23", "VSS"),
    ("XMN24", "nmos", 4, 16, 1, "mn23", "b2", "VSS", "VSS"),
    ("XNC2", "nmos", 4, 1, 1, "b1", "bc", "m2", "VSS"),
    ("XMN41", "nmos", 4, 16, 1, "m4", "b2", "mn41", "VSS"),
    ("XMN42", "nmos", 4, 16, 1, "mn41", "b2", "mn42", "VSS"),
    ("XMN43", "nmos", 4, 16, 1, "mn42", "b2", "mn43", "VSS"),
    ("XMN44", "nmos", 4, 16, 1, "mn43", "b2", "VSS", "VSS"),
    ("XNC4", "nmos", 4, 1, 1, "vr", "bc", "m4", "VSS"),
    ("XMPR1", "pmos", 8, 16, 4, "vr", "vr", "mpr1", "VDD"),
    ("XMPR2", "pmos", 8, 16, 4, "mpr1", "vr", "mpr2", "VDD"),
    ("XMPR3", "pmos", 8, 16, 4, "mpr2", "vr", "mpr3", "VDD"),
    ("XMPR4", "pmos", 8, 16, 4, "mpr3", "vr", "VDD", "VDD"),
    ("XPRC", "pmos", 1, 4, 1, "bc", "IB", "VDD", "VDD"),
    ("XNRC", "nmos", 1, 1, 1, "bc", "bc", "mrc", "VSS"),
    ("XNRM1", "nmos", 1, 16, 1, "mrc", "mrc", "nrm1", "VSS"),
    ("XNRM2", "nmos", 1, 16, 1, "nrm1", "mrc", "nrm2", "VSS"),
    ("XNRM3", "nmos", 1, 16, 1, "nrm2", "mrc", "nrm3", "VSS"),
    ("XNRM4", "nmos", 1, 16, 1, "nrm3", "mrc", "VSS", "VSS"),
    ("XNRP", "nmos", 1, 8, 1, "bp", "nbd", "VSS", "VSS"),
    ("XPRP", "pmos", 2, 1, 1, "bp", "bp", "prp", "VDD"),
    ("XPRB", "pmos", 16, 4, 2, "prp", "prp", "VDD", "VDD"),
    ("XMSU", "pmos", 1, 16, 1, "st", "IB", "VDD", "VDD"),
    ("XMSD", "nmos", 4, 1, 1, "st", "b2", "VSS", "VSS"),
    ("XMS1", "nmos", 0.5, 4, 1, "b1", "st", "ms", "VSS"),
    ("XMS2", "nmos", 0.5, 4, 1, "ms", "st", "VSS", "VSS"),
    ("XPTI", "pmos", 16, 16, 8, "ti", "vq", "VDD", "VDD"),
    ("XI1", "pmos", 80, 2, 8, "f1n", "INP", "ti", "ti"),
    ("XI2", "pmos", 80, 2, 8, "f1n", "INP", "ti", "ti"),
    ("XI3", "pmos", 80, 2, 8, "f1p", "INN", "ti", "ti"),
    ("XI4", "pmos", 80, 2, 8, "f1p", "INN", "ti", "ti"),
    ("XPM1P", "pmos", 20, 4, 10, "ft1p", "pcm1", "VDD", "VDD"),
    ("XPT1P", "pmos", 16, 4, 8, "ft1p", "ITUNE", "VDD", "VDD"),
    ("XPC1P", "pmos", 40, 1, 4, "n1p", "vpc", "ft1p", "VDD"),
    ("XNC1P", "nmos", 20, 1, 2, "n1p", "gc1p", "f1p", "VSS"),
    ("XBB1P", "nmos", 2, 2, 1, "gc1p", "f1p", "VSS", "VSS"),
    ("XBS1P", "pmos", 1, 4, 1, "gc1p", "IB", "VDD", "VDD"),
    ("XNB1P", "nmos", 36, 8, 9, "f1p", "nbd", "VSS", "VSS"),
    ("XPM1N", "pmos", 20, 4, 10, "ft1n", "pcm1", "VDD", "VDD"),
    ("XPT1N", "pmos", 16, 4, 8, "ft1n", "ITUNE", "VDD", "VDD"),
    ("XPC1N", "pmos", 40, 1, 4, "n1n", "vpc", "ft1n", "VDD"),
    ("XNC1N", "nmos", 20, 1, 2, "n1n", "gc1n", "f1n", "VSS"),
    ("XBB1N", "nmos", 2, 2, 1, "gc1n", "f1n", "VSS", "VSS"),
    ("XBS1N", "pmos", 1, 4, 1, "gc1n", "IB", "VDD", "VDD"),
    ("XNB1N", "nmos", 36, 8, 9, "f1n", "nbd", "VSS", "VSS"),
    ("XPM2P", "pmos", 22, 4, 11, "ft2p", "pcm2", "VDD", "VDD"),
    ("XPT2P", "pmos", 16, 4, 8, "ft2p", "ITUNE", "VDD", "VDD"),
    ("XPC2P", "pmos", 40, 1, 4, "n2p", "vpc", "ft2p", "VDD"),
    ("XNC2P", "nmos", 20, 1, 2, "n2p", "gc2p", "f2p", "VSS"),
    ("XBB2P", "nmos", 2, 2, 1, "gc2p", "f2p", "VSS", "VSS"),
    ("XBS2P", "pmos", 1, 4, 1, "gc2p", "IB", "VDD", "VDD"),
    ("XNB2P", "nmos", 20, 8, 5, "f2p", "nbd", "VSS", "VSS"),
    ("XPM2N", "pmos", 22, 4, 11, "ft2n", "pcm2", "VDD", "VDD"),
    ("XPT2N", "pmos", 16, 4, 8, "ft2n", "ITUNE", "VDD", "VDD"),
    ("XPC2N", "pmos", 40, 1, 4, "n2n", "vpc", "ft2n", "VDD"),
    ("XNC2N", "nmos", 20, 1, 2, "n2n", "gc2n", "f2n", "VSS"),
    ("XBB2N", "nmos", 2, 2, 1, "gc2n", "f2n", "VSS", "VSS"),
    ("XBS2N", "pmos", 1, 4, 1, "gc2n", "IB", "VDD", "VDD"),
    ("XNB2N", "nmos", 20, 8, 5, "f2n", "nbd", "VSS", "VSS"),
    ("XP2TA", "pmos", 4, 16, 2, "s2a", "vr", "VDD", "VDD"),
    ("XP2TB", "pmos", 4, 16, 2, "s2b", "vr", "VDD", "VDD"),
    ("XP2A", "pmos", 40, 2, 4, "d2a", "n1p", "s2a", "s2a"),
    ("XP2B", "pmos", 40, 2, 4, "d2b", "n1n", "s2b", "s2b"),
    ("XD2A", "nmos", 20, 2, 2, "d2a", "d2a", "ss2", "VSS"),
    ("XD2B", "nmos", 20, 2, 2, "d2b", "d2b", "ss2", "VSS"),
    ("XDS2", "nmos", 8, 1, 1, "ss2", "ss2", "VSS", "VSS"),
    ("XQ2A", "nmos", 80, 2, 10, "ft2p", "d2a", "t2", "VSS"),
    ("XQ2B", "nmos", 80, 2, 10, "ft2n", "d2b", "t2", "VSS"),
    ("XT2", "nmos", 80, 4, 40, "t2", "ntd", "VSS", "VSS"),
    ("XP3TA", "pmos", 4, 16, 2, "s3a", "vr", "VDD", "VDD"),
    ("XP3TB", "pmos", 4, 16, 2, "s3b", "vr", "VDD", "VDD"),
    ("XP3A", "pmos", 40, 2, 4, "d3a", "n2p", "s3a", "s3a"),
    ("XP3B", "pmos", 40, 2, 4, "d3b", "n2n", "s3b", "s3b"),
    ("XD3A", "nmos", 20, 2, 2, "d3a", "d3a", "ss3", "VSS"),
    ("XD3B", "nmos", 20, 2, 2, "d3b", "d3b", "ss3", "VSS"),
    ("XDS3", "nmos", 8, 1, 1, "ss3", "ss3", "VSS", "VSS"),
    ("XQ3A", "nmos", 80, 2, 10, "ft1n", "d3a", "t3", "VSS"),
    ("XQ3B", "nmos", 80, 2, 10, "ft1p", "d3b", "t3", "VSS"),
    ("XT3", "nmos", 80, 4, 40, "t3", "ntd", "VSS", "VSS"),
    ("XQ4A", "nmos", 8, 2, 1, "ft2n", "d3a", "t4", "VSS"),
    ("XQ4B", "nmos", 8, 2, 1, "ft2p", "d3b", "t4", "VSS"),
    ("XT4", "nmos", 8, 4, 4, "t4", "ntd", "VSS", "VSS"),
    ("XPC1A", "pmos", 2, 4, 1, "c1a", "IB", "VDD", "VDD"),
    ("XPC1AR", "pmos", 2, 4, 1, "c1ar", "IB", "VDD", "VDD"),
    ("XPC1B", "pmos", 2, 4, 1, "c1b", "IB", "VDD", "VDD"),
    ("XPC1BR", "pmos", 2, 4, 1, "c1br", "IB", "VDD", "VDD"),
    ("XCA1", "pmos", 10, 2, 2, "x1", "n1p", "c1a", "c1a"),
    ("XCA2", "pmos", 10, 2, 2, "VSS", "VCM1", "c1ar", "c1ar"),
    ("XCB1", "pmos", 10, 2, 2, "x1", "n1n", "c1b", "c1b"),
    ("XCB2", "pmos", 10, 2, 2, "VSS", "VCM1", "c1br", "c1br"),
    ("XNX1", "nmos", 4, 4, 1, "x1", "x1", "VSS", "VSS"),
    ("XNX1M", "nmos", 4, 4, 1, "xm1", "x1", "VSS", "VSS"),
    ("XNX1C", "nmos", 8, 1, 1, "pcm1", "vnc", "xm1", "VSS"),
    ("XPX1", "pmos", 2, 4, 1, "pcm1", "pcm1", "VDD", "VDD"),
    ("XPC2A", "pmos", 2, 4, 1, "c2a", "IB", "VDD", "VDD"),
    ("XPC2AR", "pmos", 2, 4, 1, "c2ar", "IB", "VDD", "VDD"),
    ("XPC2B", "pmos", 2, 4, 1, "c2b", "IB", "VDD", "VDD"),
    ("XPC2BR", "pmos", 2, 4, 1, "c2br", "IB", "VDD", "VDD"),
    ("XCC1", "pmos", 10, 2, 2, "x2", "n2p", "c2a", "c2a"),
    ("XCC2", "pmos", 10, 2, 2, "VSS", "VCM2", "c2ar", "c2ar"),
    ("XCD1", "pmos", 10, 2, 2, "x2", "n2n", "c2b", "c2b"),
    ("XCD2", "pmos", 10, 2, 2, "VSS", "VCM2", "c2br", "c2br"),
    ("XNX2", "nmos", 4, 4, 1, "x2", "x2", "VSS", "VSS"),
    ("XNX2M", "nmos", 4, 4, 1, "xm2", "x2", "VSS", "VSS"),
    ("XNX2C", "nmos", 8, 1, 1, "pcm2", "vnc", "xm2", "VSS"),
    ("XPX2", "pmos", 2, 4, 1, "pcm2", "pcm2", "VDD", "VDD"),
    ("XPFOP", "pmos", 4, 16, 2, "OUTP", "vq", "VDD", "VDD"),
    ("XPFON", "pmos", 4, 16, 2, "OUTN", "vq", "VDD", "VDD"),
    ("XFP", "pmos", 80, 1, 16, "VSS", "n2p", "OUTP", "OUTP"),
    ("XFN", "pmos", 80, 1, 16, "VSS", "n2n", "OUTN", "OUTN"),
]

# Resistors: name, kind, w, l (one segment), bends, plus, minus
RESISTORS = [
    ("XRB", "rppd", 0.5, 49.5, 8, "VDD", "rb"),
    ("XR2", "rppd", 0.5, 48, 50, "s2a", "s2b"),
    ("XR3", "rppd", 0.5, 48, 50, "s3a", "s3b"),
    ("XRCA", "rhigh", 0.5, 37, 13, "c1a", "c1ar"),
    ("XRCB", "rhigh", 0.5, 37, 13, "c1b", "c1br"),
    ("XRCC", "rhigh", 0.5, 37, 13, "c2a", "c2ar"),
    ("XRCD", "rhigh", 0.5, 37, 13, "c2b", "c2br"),
    ("XROP", "rhigh", 0.5, 37, 19, "OUTP", "VOCM"),
    ("XRON", "rhigh", 0.5, 37, 19, "OUTN", "VOCM"),
]

# MIM capacitors: name, side (w = l), top plate, bottom plate
CAPS = [
    ("XC1A1", 44.72, "n1p", "n1n"),
    ("XC1A2", 44.72, "n1p", "n1n"),
    ("XC1A3", 44.72, "n1p", "n1n"),
    ("XC1A4", 44.72, "n1p", "n1n"),
    ("XC1B1", 44.72, "n1n", "n1p"),
    ("XC1B2", 44.72, "n1n", "n1p"),
    ("XC1B3", 44.72, "n1n", "n1p"),
    ("XC1B4", 44.72, "n1n", "n1p"),
    ("XC2A1", 44.72, "n2p", "n2n"),
    ("XC2A2", 44.72, "n2p", "n2n"),
    ("XC2A3", 44.72, "n2p", "n2n"),
    ("XC2A4", 44.72, "n2p", "n2n"),
    ("XC2B1", 44.72, "n2n", "n2p"),
    ("XC2B2", 44.72, "n2n", "n2p"),
    ("XC2B3", 44.72, "n2n", "n2p"),
    ("XC2B4", 44.72, "n2n", "n2p"),
    ("XCM1P", 26, "n1p", "VSS"),
    ("XCM1N", 26, "n1n", "VSS"),
    ("XCM2P", 26, "n2p", "VSS"),
    ("XCM2N", 26, "n2n", "VSS"),
]

# Devices drawn in equal parts (NAME.k), merged again by LVS
PARTS = {"XT2": 4, "XT3": 4, "XPTI": 4, "XMB1": 2, "XMB2": 8}

# Input quad: two rows of eight finger pairs, ABBA/BAAB by side, each device centered.
# The dummy finger at each row end is tied to ti, the quad's own well, because a dummy
# with its diffusion at VDD would forward-bias into that well.
QUAD = {
    "QUAD.1": ["XI1", "XI3", "XI4", "XI2", "XI2", "XI4", "XI3", "XI1"],
    "QUAD.2": ["XI3", "XI1", "XI2", "XI4", "XI4", "XI2", "XI1", "XI3"],
}

# Floorplan, bottom to top: name, kind, left (outer to inner), center, right (inner to outer),
# channel tracks above the row (bottom to top). Right-hand elements are drawn mirrored.
# A net named again in a channel, or a track with no pin, is a shield tied only to its spine.
ROWS = [
    # XMB1 at the center of XMB2's parts in both rows. The stack XMPR1..4 spans three rows:
    # in one row it would be wider than the MIM array.
    ("pair1", "pmos", ["XMB2.1", "XMB2.2"], ["XMB1.1"], ["XMB2.3", "XMB2.4", "XMPR4"],
     ["VDD", "rb", "p2", "b1", "vr", "mpr3"]),
    ("pair2", "pmos", ["XMB2.5", "XMB2.6"], ["XMB1.2"], ["XMB2.7", "XMB2.8", "XMPR3"],
     ["VDD", "rb", "p2", "b1", "vr", "mpr3", "mpr2"]),
    ("diode", "pmos", ["XPRB", "XPRP", "XPC2", "XPRC", "XMSU"], [], ["XMPR1", "XMPR2"],
     ["VDD", "prp", "bp", "b2", "p2", "IB", "bc", "st", "vr", "mpr1", "mpr2"]),
    ("mirror", "nmos", ["XMN41", "XMN21", "XMN11", "XMN42", "XMN22", "XMN12"], ["XNC2", "XNC4"],
     ["XMN13", "XMN23", "XMN43", "XMN14", "XMN24", "XMN44"],
     ["VSS", "mn41", "mn21", "mn11", "mn42", "mn22", "mn12", "mn43", "mn23", "mn13", "b2", "m2", "m4", "bc", "b1",
      "vr"]),
    ("replica", "nmos", [], ["XNRM4", "XNRM3", "XNRM2", "XNRM1", "XNRC", "XNRP", "XMSD", "XMS1", "XMS2"], [],
     ["VSS", "nrm3", "nrm2", "nrm1", "mrc", "bc", "nbd", "bp", "b2", "st", "ms", "b1"]),
    ("sink1", "nmos", ["XNB1P"], ["XNBD"], ["XNB1N"],
     ["VSS", "f1p", "f1n", "nbd"]),
    ("sink2", "nmos", ["XNX1C", "XNX1", "XNX1M", "XNB2P", "XNVQ"], ["XNVQC", "XNVN"],
     ["XNVP", "XNB2N", "XNX2M", "XNX2", "XNX2C"],
     ["VSS", "xm1", "x1", "pcm1", "f2p", "vqc", "vq", "vnc", "vpc", "nbd", "f2n", "pcm2", "x2", "xm2"]),
    # XT2 and XT3 in quarters around the XNTD stack: the three rows share one centroid
    ("tail2", "nmos", ["XT2.1", "XT3.1"], ["XNTD1"], ["XT3.2", "XT2.2"],
     ["VSS", "t2", "t3", "ntd", "ntd1"]),
    ("tail4", "nmos", ["XNTD2", "XNTD3"], ["XT4"], ["XNTD4", "XNTD5"],
     ["VSS", "t4", "ntd", "ntd1", "ntd2", "ntd3", "ntd4", "ntd5"]),
    ("tail3", "nmos", ["XT3.3", "XT2.3"], ["XNTD6"], ["XT2.4", "XT3.4"],
     ["VSS", "t3", "t2", "ntd", "ntd5"]),
    ("gain", "nmos", ["XNC2P", "XBB2P", "XQ3A", "XQ4A", "XD3A", "XNC1P", "XBB1P", "XQ2A", "XD2A"],
     ["XDS2", "XDS3"],
     ["XD2B", "XQ2B", "XBB1N", "XNC1N", "XD3B", "XQ4B", "XQ3B", "XBB2N", "XNC2N"],
     ["VSS", "n2p", "gc2p", "f2p", "f1p", "gc1p", "n1p", "t3", "t4", "t2", "ss3", "ss2", "d3a", "VSS",
      "d2a", "VSS", "ft1n", "ft2n", "ft2p", "ft1p", "VSS", "d2b", "VSS", "d3b", "n1n", "gc1n", "f1n",
      "f2n", "gc2n", "n2n"]),
    ("casc", "pmos", ["XPC2AR", "XPC2A", "XPC1AR", "XPC1A", "XPC2P", "XPC1P", "XBS2P", "XBS1P"], [],
     ["XBS1N", "XBS2N", "XPC1N", "XPC2N", "XPC1B", "XPC1BR", "XPC2B", "XPC2BR"],
     ["VDD", "c2ar", "c2a", "c1ar", "c1a", "ft2p", "n2p", "ft1p", "n1p", "vpc", "IB", "gc2p", "gc1p",
      "gc1n", "gc2n", "n1n", "ft1n", "n2n", "ft2n", "c1b", "c1br", "c2b", "c2br"]),
    ("top1", "pmos", ["XPM1P", "XPT1P"], ["XPX1"], ["XPT1N", "XPM1N"],
     ["VDD", "ft1p", "ITUNE", "pcm1", "ft1n"]),
    ("top2", "pmos", ["XPM2P", "XPT2P"], ["XPX2"], ["XPT2N", "XPM2N"],
     ["VDD", "ft2p", "ITUNE", "pcm2", "ft2n"]),
    ("bias", "pmos", [], ["XPVQ", "XPB", "XPBN", "XPT1", "XPT2", "XPVN", "XPVP"], [],
     ["VDD", "vq", "IB", "nbd", "ITUNE", "pt1", "vnc", "vpc"]),
    ("itune", "pmos", [], ["XPTN1", "XPTN2", "XPTN3", "XPTN4"], [],
     ["VDD", "ITUNE", "ptn1", "ptn2", "ptn3", "ntd"]),
    ("quad1", "pmos", ["XPTI.1"], ["QUAD.1"], ["XPTI.2"],
     ["VDD", "INP", "ti", "INN", "vq", "f1n", "f1p"]),
    ("quad2", "pmos", ["XPTI.3"], ["QUAD.2"], ["XPTI.4"],
     ["VDD", "INP", "ti", "INN", "vq", "f1n", "f1p"]),
    ("vitail", "pmos", ["XPFOP", "XP2TA", "XP3TA"], [], ["XP3TB", "XP2TB", "XPFON"],
     ["OUTP", "VDD", "s2a", "VDD", "s3a", "vr", "s3b", "VDD", "s2b", "VDD", "OUTN", "vq"]),
    ("res", "res", ["XROP", "XRCA", "XRCC"], ["XR2", "XRB", "XR3"], ["XRCD", "XRCB", "XRON"],
     ["OUTP", "VOCM", "c1a", "c1ar", "c2a", "c2ar", "VSS", "s2a", "s2b", "VSS", "s3a", "s3b", "VSS", "rb", "VDD",
      "c2br", "c2b", "c1br", "c1b", "OUTN"]),
    ("vi", "pmos", ["XCC2", "XCC1", "XCA2", "XCA1", "XFP", "XP2A", "XP3A"], [],
     ["XP3B", "XP2B", "XFN", "XCB1", "XCB2", "XCD1", "XCD2"],
     ["VCM2", "VCM1", "c2ar", "c2a", "c1ar", "c1a", "OUTP", "VSS", "s2a", "VSS", "s3a", "VSS", "d2a",
      "VSS", "d3a", "x2", "x1", "d3b", "VSS", "d2b", "VSS", "s3b", "VSS", "s2b", "VSS", "OUTN", "c1b",
      "c1br", "c2b", "c2br", "VSS", "n1p", "n1n", "VSS", "n2p", "n2n", "VSS"]),
]


# Metal4 spines joining the channels, innermost first; a P-side net and its N-side partner
# share an index, so their tracks run equally far. Nets of the resonator (n1, n2 and the
# inner nodes of g2 and g3) are kept a slot apart or beside a bias net, because coupling
# between them shifts the phase of g2 and g3 and so the resonator's Q.
LEFT_SPINES = ["n1p", "IB", "n2p", "ITUNE", "f1p", "f2p", "ft1p", "ft2p", None, "d2a", None, "d3a", None,
               "c1a", "c1ar", "c2a", "c2ar", "gc1p", "gc2p", "x1", "xm1", "pcm1", "t2", "ss2", "INP", "OUTP",
               "VDD", "vq", "nbd", "vnc", "vpc", "ntd", "vqc", "VOCM", "ti", "bp", "ntd1", "ntd5"]
RIGHT_SPINES = ["n1n", "VCM1", "n2n", "VCM2", "f1n", "f2n", "ft1n", "ft2n", None, "d2b", None, "d3b", None,
                "c1b", "c1br", "c2b", "c2br", "gc1n", "gc2n", "x2", "xm2", "pcm2", "t3", "ss3", "INN", "OUTN",
                "VSS", "t4", "vr", "b2", "b1", "bc", "st", "p2", "rb", "mpr2", "mpr3"]

# Spines inside the block (x in um) for the source nodes of the V-I converters. Their
# capacitance to ground lowers Q most of all (about 10% for 80 fF on each), so they stay short.
LOCAL_SPINES = {"s2a": -40.0, "s3a": -5.0, "s2b": 14.0, "s3b": 20.0}

# Resonator array, bottom row first: common-mode capacitors, then the 4 x 4 halves.
# Mirroring about x = 0 swaps the two halves of a node, so both see the same surroundings.
CM_ROW = ["XCM1P", "XCM2P", "XCM2N", "XCM1N"]
CAP_ROWS = [
    ["1A", "2A", "2B", "1B"],
    ["2B", "1B", "1A", "2A"],
    ["2A", "1A", "1B", "2B"],
    ["1B", "2B", "2A", "1A"],
]
# Lines in each gap of the array; VSS lines keep n1 and n2 apart.
CAP_LINES = ["VSS", "n1p", "n1n", "VSS", "n2p", "n2n", "VSS"]

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "VCM1", "VCM2", "IB", "ITUNE"]
PROBED = ["n1p", "n1n", "n2p", "n2n", "pcm1", "pcm2", "x1", "x2", "vr", "b2"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.text": (30, 25),
}

# Rules and pitches (um)
VIA = 0.19
PAD = 0.29
WIRE = 0.3
TRACK_PITCH = 0.7
SPINE_PITCH = 0.8
GAP_SAME = 1.2
GAP_WELL = 5.0
GAP_RES = 2.0
TAP_HEIGHT = 1.0
TAP_OVERHANG = 1.0
TAP_TO_DEVICE = 1.2
WELL_MARGIN = 0.5
BAR = 0.6


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("PCell library SG13_dev not found: set KLAYOUT_PATH to the kit's libs.tech/klayout")

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        # pcell_id gives 0 (nmos) for an unknown name, and unknown parameters are ignored.
        kit = self.library.layout()
        declaration = kit.pcell_declaration(name)
        if declaration is None:
            raise KeyError(f"PCell {name} is not in SG13_dev")
        unknown = set(params) - {p.name for p in declaration.get_parameters()}
        if unknown:
            raise KeyError(f"PCell {name} has no parameter {sorted(unknown)}")
        values = {key: (f"{value:g}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
        return self.layout.cell(self.layout.add_pcell_variant(self.library, kit.pcell_id(name), values))

    def place(self, cell, x, y, mirror=False, rotate=0):
        trans = pya.DCplxTrans(1.0, rotate, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def boxes(self, cell, layer):
        found = {}
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        for polygon in region.each():
            box = polygon.bbox().to_dtype(self.layout.dbu)
            found[(box.left, box.bottom)] = box
        return sorted(found.values(), key=lambda box: (box.left, box.bottom))

    def label(self, net, x, y):
        text = pya.DText(net, pya.DTrans(x, y))
        text.size = 0.3
        self.top.shapes(self.layout.layer(*LAYERS["Metal3.text"])).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


def um(value):
    return round(value, 3)


class Element:
    """A placed device or device part: its extent and its pins (x, y, net) in the top cell."""

    def __init__(self, name, width, height, bulk):
        self.name, self.width, self.height, self.bulk = name, width, height, bulk
        self.pins = []
        self.x = 0.0


class MosPart(Element):
    def __init__(self, drawing, name, kind, w, l, ng, nets, gates=None):
        self.drawing = drawing
        self.nets = nets
        self.finger = um(w / ng)
        if self.finger < 0.3 and abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            raise ValueError(f"{name}: finger width {self.finger} um is no multiple of 10 nm")
        self.cell = drawing.pcell(kind, {"w": float(w), "l": float(l), "ng": ng})
        activ = max(drawing.boxes(self.cell, "Activ"), key=lambda box: box.area())
        self.stripes = [box for box in drawing.boxes(self.cell, "Metal1") if box.height() > 0.25]
        self.polys = drawing.boxes(self.cell, "GatPoly")
        if len(self.stripes) != ng + 1 or len(self.polys) != ng:
            raise RuntimeError(f"{name}: the PCell drew {len(self.stripes)} stripes and {len(self.polys)} fingers")
        # gates: groups of fingers sharing one poly bar, with the net of each group
        self.gates = gates or [(list(range(ng)), nets[1])]
        super().__init__(name, activ.width(), self.finger + BAR, nets[3])

    def stripe_net(self, index):
        return self.nets[2] if index % 2 == 0 else self.nets[0]

    def draw(self, x0, y0, mirror):
        d = self.drawing
        if mirror:
            trans = d.place(self.cell, x0 + self.width, y0, mirror=True, rotate=180)
        else:
            trans = d.place(self.cell, x0, y0)

        def at(x, y):
            point = trans * pya.DPoint(x, y)
            return point.x, point.y

        top = self.finger
        via_y = top - 0.3 if top >= 0.8 else top / 2
        for index, stripe in enumerate(self.stripes):
            x, y = at(stripe.center().x, via_y)
            d.rect("Metal1", x - 0.18, y - PAD / 2, x + 0.18, y + PAD / 2)
            self.pins.append((x, y, self.stripe_net(index)))
        for fingers, net in self.gates:
            first, last = self.polys[fingers[0]], self.polys[fingers[-1]]
            xa, _ = at(first.left, 0)
            xb, _ = at(last.right, 0)
            d.rect("GatPoly", xa, y0 + top + 0.1, xb, y0 + top + 0.6)
            centers = [at(self.polys[k].center().x, 0)[0] for k in fingers]
            for cx in centers:
                d.square("Cont", cx, y0 + top + 0.35, 0.16)
            d.rect("Metal1", min(centers) - 0.25, y0 + top + 0.2, max(centers) + 0.25, y0 + top + 0.5)
            self.pins.append((centers[0], y0 + top + 0.35, net))


class ResistorPart(Element):
    def __init__(self, drawing, name, kind, w, l, bends, plus, minus):
        self.drawing = drawing
        self.cell = drawing.pcell(kind, {"w": float(w), "l": float(l), "b": bends})
        self.pads = [box for box in drawing.boxes(self.cell, "Metal1")]
        if len(self.pads) != 2:
            raise RuntimeError(f"{name}: expected two Metal1 pads, found {len(self.pads)}")
        self.box = self.cell.dbbox()
        self.ends = (plus, minus)
        super().__init__(name, self.box.width(), self.box.height(), None)

    def draw(self, x0, y0, mirror):
        d = self.drawing
        if mirror:
            trans = d.place(self.cell, x0 + self.box.right, y0 - self.box.bottom, mirror=True, rotate=180)
        else:
            trans = d.place(self.cell, x0 - self.box.left, y0 - self.box.bottom)
        for pad, net in zip(self.pads, self.ends):
            point = trans * pad.center()
            self.pins.append((point.x, point.y, net))


def make_part(drawing, token):
    devices = {row[0]: row for row in MOS}
    if token in QUAD:
        l = devices[QUAD[token][0]][3]
        pairs = QUAD[token]
        fingers = 2 * len(pairs) + 2
        every = [device for row in QUAD.values() for device in row]
        for device in set(every):
            if 2 * every.count(device) != devices[device][4] or devices[device][3] != l:
                raise ValueError(f"quad: {device} needs {devices[device][4]} fingers of l={devices[device][3]}")
        finger = devices[pairs[0]][2] / devices[pairs[0]][4]
        nets = ("ti", None, "ti", "ti")
        gates = [([0], "ti")]
        drains = {}
        for index, device in enumerate(pairs):
            gates.append(([2 * index + 1, 2 * index + 2], devices[device][6]))
            drains[2 * index + 2] = devices[device][5]
        gates.append(([fingers - 1], "ti"))
        part = MosPart(drawing, token, "pmos", finger * fingers, l, fingers, nets, gates)
        part.stripe_net = lambda index: drains.get(index, "ti")
        return part
    base, _, number = token.partition(".")
    if base in devices:
        name, kind, w, l, ng, drain, gate, source, bulk = devices[base]
        count = PARTS.get(base, 1) if number else 1
        if ng % count:
            raise ValueError(f"{base}: {ng} fingers do not split into {count} parts")
        return MosPart(drawing, token, kind, w / count, l, ng // count, (drain, gate, source, bulk))
    for name, kind, w, l, bends, plus, minus in RESISTORS:
        if name == token:
            return ResistorPart(drawing, token, kind, w, l, bends, plus, minus)
    raise KeyError(f"{token} is not in the device tables")


def tap(drawing, kind, x1, x2, y, net):
    """A horizontal ptap1 or ntap1 strip (1 um wide) from x1 to x2, bottom at y; one pin near each end."""
    cell = drawing.pcell(kind, {"w": 1.0, "l": um(x2 - x1)})
    drawing.place(cell, x2, y, rotate=90)
    box = max(drawing.boxes(cell, "Metal1"), key=lambda b: b.area())
    ends = [x2 - box.top, x2 - box.bottom]
    return [(ends[0] + 0.3, y + 0.5, net), (ends[1] - 0.3, y + 0.5, net)]


def build(out, png=None):
    drawing = Drawing("cf_selamp")
    placed = set()
    channels = []
    wells = []
    y = 0.0
    widest = 0.0

    # device rows
    for name, kind, left, center, right, tracks in ROWS:
        order = [(token, False) for token in left + center] + [(token, True) for token in right]
        parts = [(make_part(drawing, token), mirror) for token, mirror in order]
        for part, _ in parts:
            placed.add(part.name.partition(".")[0] if part.name not in QUAD else part.name)

        x = 0.0
        positions = []
        for index, (part, mirror) in enumerate(parts):
            if index:
                previous = parts[index - 1][0]
                if kind == "res":
                    x += GAP_RES
                elif kind == "pmos" and previous.bulk != part.bulk:
                    x += GAP_WELL
                else:
                    x += GAP_SAME
            positions.append(x)
            x += part.width
        shift = -x / 2
        widest = max(widest, x / 2)

        base = y
        device_y = base if kind == "res" else base + TAP_HEIGHT + TAP_TO_DEVICE
        pins = []
        row_height = max(part.height for part, _ in parts)
        for (part, mirror), position in zip(parts, positions):
            part.x = position + shift
            # Resistors hang from the row's top, so the shorter ones keep short drops.
            lift = um(row_height - part.height) if kind == "res" else 0.0
            part.draw(part.x, device_y + lift, mirror)
            pins += part.pins
        row_top = device_y + row_height

        # substrate and well ties
        if kind == "nmos":
            x1 = parts[0][0].x - TAP_OVERHANG
            x2 = parts[-1][0].x + parts[-1][0].width + TAP_OVERHANG
            pins += tap(drawing, "ptap1", x1, x2, base, "VSS")
        elif kind == "pmos":
            groups = []
            for part, _ in parts:
                if groups and groups[-1][0] == part.bulk:
                    groups[-1][1].append(part)
                else:
                    groups.append((part.bulk, [part]))
            for bulk, members in groups:
                x1 = members[0].x - TAP_OVERHANG
                x2 = members[-1].x + members[-1].width + TAP_OVERHANG
                pins += tap(drawing, "ntap1", x1, x2, base, bulk)[:1]
                top = device_y + max(part.height for part in members) + 0.3
                well = pya.DBox(x1 - WELL_MARGIN, base - WELL_MARGIN, x2 + WELL_MARGIN, top)
                wells.append((len(channels), bulk, well))
                drawing.rect("NWell", well.left, well.bottom, well.right, well.top)

        # channel above the row
        first = row_top + 0.9
        track_y = {}
        shields = []
        for index, net in enumerate(tracks):
            if net in track_y:
                shields.append((net, um(first + TRACK_PITCH * index)))
            else:
                track_y[net] = um(first + TRACK_PITCH * index)
        missing = sorted({net for _, _, net in pins} - set(track_y))
        if missing:
            raise ValueError(f"row {name}: no track for {missing}")
        channels.append({"name": name, "tracks": track_y, "shields": shields, "pins": pins, "m4": []})
        y = max(first + TRACK_PITCH * (len(tracks) - 1) + 1.2, row_top + 3.5)

    # every device drawn once
    wanted = {row[0] for row in MOS if row[0] not in {d for pairs in QUAD.values() for d in pairs}}
    wanted |= {row[0] for row in RESISTORS} | set(QUAD)
    if wanted != placed:
        raise ValueError(f"floorplan misses {sorted(wanted - placed)} or adds {sorted(placed - wanted)}")

    # join wells of one net across a channel
    for (row_a, net_a, box_a) in wells:
        for (row_b, net_b, box_b) in wells:
            if row_b == row_a + 1 and net_a == net_b:
                x1, x2 = max(box_a.left, box_b.left), min(box_a.right, box_b.right)
                if x2 - x1 > 1.0:
                    drawing.rect("NWell", x1, box_a.top - 0.1, x2, box_b.bottom + 0.1)

    # resonator array above the rows
    side = 44.72
    plate = side + 1.2
    gap = 3.0 + 0.8 * (len(CAP_LINES) - 1) + 1.5
    pitch = plate + gap
    x_left = -(4 * pitch + gap) / 2
    lines = []
    for column in range(4):
        gap_left = x_left + column * pitch
        for index, net in enumerate(CAP_LINES):
            lines.append((column, net, um(gap_left + 1.5 + 0.8 * index)))
    line_x = {}
    for column, net, lx in reversed(lines):
        line_x[(column, net)] = lx
    widest = max(widest, -x_left)
    caps = {row[0]: row for row in CAPS}
    counters = {}
    cap_rows = [[(name, 26.0) for name in CM_ROW]]
    for row in CAP_ROWS:
        names = []
        for unit in row:
            counters[unit] = counters.get(unit, 0) + 1
            names.append((f"XC{unit}{counters[unit]}", side))
        cap_rows.append(names)
    cap_y = y + 3.0
    drawn_caps = set()
    for row in cap_rows:
        height = max(size for _, size in row)
        for column, (name, size) in enumerate(row):
            _, value, top_net, bottom_net = caps[name]
            if value != size:
                raise ValueError(f"{name}: the array expects {size} um, the table says {value}")
            drawn_caps.add(name)
            column_left = x_left + column * pitch + gap
            mim_x = column_left + 0.6 + (side - size) / 2
            mim_y = cap_y + 0.6 + (height - size) / 2
            cell = drawing.pcell("cmim", {"w": float(size), "l": float(size)})
            drawing.place(cell, mim_x, mim_y)
            top_plate = max(drawing.boxes(cell, "TopMetal1"), key=lambda b: b.area())
            bottom_plate = max(drawing.boxes(cell, "Metal5"), key=lambda b: b.area())

            # bottom plate tab to its line
            lx = line_x[(column, bottom_net)]
            ty = mim_y + 3.0
            drawing.rect("Metal5", lx - 0.3, ty, mim_x + bottom_plate.left + 0.1, ty + 2.0)
            drawing.square("Via4", lx, ty + 1.0, VIA)

            # top plate through TopMetal1 and a Metal5 island to its line
            lx = line_x[(column, top_net)]
            iy = mim_y + size - 6.0
            drawing.rect("Metal5", lx - 0.35, iy, lx + 0.35, iy + 2.0)
            drawing.square("Via4", lx, iy + 0.4, VIA)
            drawing.square("TopVia1", lx, iy + 1.4, 0.42)
            drawing.rect("TopMetal1", lx - 0.7, iy + 0.5, mim_x + top_plate.left + 1.0, iy + 2.3)
        cap_y += height + 1.2 + 3.0
    if drawn_caps != set(caps):
        raise ValueError(f"array misses {sorted(set(caps) - drawn_caps)}")
    array_top = cap_y

    # cap lines drop to the top channel
    metal4 = []
    last = channels[-1]
    for column, net, lx in lines:
        if net not in last["tracks"]:
            raise ValueError(f"channel {last['name']} has no track for cap line {net}")
        box = pya.DBox(lx - WIRE / 2, last["tracks"][net] - 0.2, lx + WIRE / 2, array_top - 3.0)
        drawing.rect("Metal4", box.left, box.bottom, box.right, box.top)
        metal4.append((box, net))
        last["m4"].append((lx, net))

    # spines
    edge = um(widest + 3.0)
    spine_x = {}
    for index, net in enumerate(LEFT_SPINES):
        if net:
            spine_x[net] = -edge - SPINE_PITCH * index
    for index, net in enumerate(RIGHT_SPINES):
        if net:
            spine_x[net] = edge + SPINE_PITCH * index
    if set(spine_x) & set(LOCAL_SPINES):
        raise ValueError(f"spines listed twice: {sorted(set(spine_x) & set(LOCAL_SPINES))}")
    spine_x.update(LOCAL_SPINES)
    span = {}
    for channel in channels:
        for net, ty in list(channel["tracks"].items()) + channel["shields"]:
            span.setdefault(net, []).append(ty)
    for net, ys in span.items():
        if len(ys) > 1 and net not in spine_x:
            raise ValueError(f"net {net} is in {len(ys)} channels and has no spine")

    # channel wiring: Metal2 drops, Metal3 tracks, Via3 to the spines
    for channel in channels:
        extent = None
        for net, ty in channel["tracks"].items():
            xs = [x for x, _, pin_net in channel["pins"] if pin_net == net]
            xs += [x for x, pin_net in channel["m4"] if pin_net == net]
            if not xs:
                channel["shields"].append((net, ty))
                continue
            if net in spine_x and len(span[net]) > 1:
                xs.append(spine_x[net])
                drawing.square("Via3", spine_x[net], ty, VIA)
            drawing.rect("Metal3", min(xs) - 0.4, ty - WIRE / 2, max(xs) + 0.4, ty + WIRE / 2)
            extent = (min(extent[0], min(xs)), max(extent[1], max(xs))) if extent else (min(xs), max(xs))
        for net, ty in channel["shields"]:
            if net not in spine_x:
                raise ValueError(f"channel {channel['name']}: shield {net} has no spine")
            drawing.square("Via3", spine_x[net], ty, VIA)
            x1, x2 = min(extent[0], spine_x[net]), max(extent[1], spine_x[net])
            drawing.rect("Metal3", x1 - 0.4, ty - WIRE / 2, x2 + 0.4, ty + WIRE / 2)
        for x, py, net in channel["pins"]:
            ty = channel["tracks"][net]
            drawing.square("Via1", x, py, VIA)
            drawing.rect("Metal2", x - WIRE / 2, py - 0.15, x + WIRE / 2, ty + 0.15)
            drawing.square("Via2", x, ty, VIA)
        for x, net in channel["m4"]:
            drawing.square("Via3", x, channel["tracks"][net], VIA)
    for net, x in spine_x.items():
        if net in span and len(span[net]) > 1:
            box = pya.DBox(x - WIRE / 2, min(span[net]) - 0.2, x + WIRE / 2, max(span[net]) + 0.2)
            drawing.rect("Metal4", box.left, box.bottom, box.right, box.top)
            metal4.append((box, net))

    # Metal4 of two nets must not touch
    for index, (box_a, net_a) in enumerate(metal4):
        for box_b, net_b in metal4[index + 1:]:
            if net_a != net_b and box_a.enlarged(0.3, 0.3).overlaps(box_b):
                raise ValueError(f"Metal4 of {net_a} and {net_b} meet near {box_a.center()}")

    # Metal2 drops must not touch
    for channel in channels:
        xs = sorted((x, net) for x, _, net in channel["pins"])
        for (xa, net_a), (xb, net_b) in zip(xs, xs[1:]):
            if xb - xa < WIRE + 0.25 and net_a != net_b:
                raise ValueError(f"channel {channel['name']}: drops of {net_a} and {net_b} at {xa:.3f}, {xb:.3f}")

    # port and probe labels on the first track of each net
    for net in PORTS + PROBED:
        for channel in channels:
            xs = [x for x, _, pin_net in channel["pins"] if pin_net == net] + \
                 [x for x, pin_net in channel["m4"] if pin_net == net]
            if xs:
                drawing.label(net, xs[0], channel["tracks"][net])
                break
        else:
            raise ValueError(f"{net} has no track to carry its label")

    drawing.write(out)
    if png:
        render(out, png)


def render(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, 360, int(360 * box.height() / box.width()))


out = globals().get("out")
if not out:
    fail("cf_selamp.py: give the output path (-rd out=PATH)")
try:
    build(out, globals().get("png"))
except Exception as error:
    fail(f"cf_selamp.py: {type(error).__name__}: {error}")
