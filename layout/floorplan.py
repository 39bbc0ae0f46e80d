import re

OTA, DAC = "XOTA/", "XDAC/"


# the virtual grounds get their spines ahead of the others, in the middle lanes of the dac and C1
# arrays, one each side of the middle
FIRST = {"VGP": -1.2, "VGN": 1.2}


def partner(net):
    """The net of the mirror-image dac unit, whose spine is placed as the mirror image."""
    match = re.fullmatch(r"(XDAC/[A-Z]+|CHARGE|DUMPP|DUMPN)(\d)", net)
    return f"{match.group(1)}{int(match.group(2)) ^ 1}" if match else None


def interleave(*chains):
    return [segment for group in zip(*chains) for segment in group]


def whole(device, flip):
    a, b = device.nets[:2]
    return (device.params["l"], b, a) if flip else (device.params["l"], a, b)


def rows(devices, Row):
    placed = set()

    def take(names):
        for name in names:
            if name not in devices:
                raise SystemExit(f"floorplan names {name}, which the netlist does not hold")
            if name in placed:
                raise SystemExit(f"floorplan places {name} twice")
            placed.add(name)
        return names

    def unit(name):
        return int(re.search(r"(\d+)$", name).group(1))

    def fets(names):
        return [("fet", n) for n in take(names)]

    def mims(names):
        return [("mim", (n, devices[n].nets)) for n in take(names)]

    # dac unit capacitors, 2 x 2 with dummies on the outer sides. The lower pair faces its
    # switches from below and the upper pair from above, each unit's switches and inverted unit
    # sit in the columns under or over it, and the right-hand unit of each pair is the mirror
    # image of the left-hand one. The whole dac is drawn about the middle lane of C1, which the
    # virtual grounds' spines use.
    plates = [n for n, d in devices.items() if n.startswith(DAC) and d.kind == "mim"]
    plates.sort(key=lambda n: (-devices[n].params["w"] * devices[n].params["l"], unit(n), n))
    units, trims = sorted(take(plates[:4])), sorted(take(plates[4:]), key=lambda n: (unit(n), n))
    if len(units) != 4 or len(trims) != 4:
        raise SystemExit(f"the dac expects four units and four inverted units, the netlist has "
                         f"{len(units)} and {len(trims)}")
    dummy = ("mim", (units[0], ("VSS", "VSS")))
    cu = [("mim", (n, devices[n].nets)) for n in units]

    def columns(k, polarity):
        """One unit's switches, outermost first: the inverted unit's plates E and D, then the
        unit's plates A and B next to the middle."""
        pin = "N" if polarity == "nfet" else "P"
        return [f"{DAC}XM{gate}{plate}{pin}{k}" for plate in "EDAB" for gate in "CNP"]

    def drivers(k, polarity):
        pin = "N" if polarity == "nfet" else "P"
        return [f"{DAC}XMI{stage}{pin}_{signal}{k}"
                for signal in ("CHARGE", "DUMPN", "DUMPP") for stage in (1, 2)]

    def switch_rows(left, right, upper):
        count = len(columns(left, "nfet"))
        pair = []
        for polarity in ("pfet", "nfet") if upper else ("nfet", "pfet"):
            names = columns(left, polarity) + columns(right, polarity)[::-1]
            pmos = polarity == "pfet"
            pair.append(Row(fets(names), tap_net="VDD" if pmos else "VSS", nwell=pmos,
                            flip=(polarity == "nfet") == upper, aligned=bool(pair), mirror_from=count,
                            centre_on=["XC1N0", "XC1P1"]))
        return pair

    def trim_row(left, right, flip):
        return Row([("mim", (n, devices[n].nets)) for n in (trims[left], trims[right])], flip=flip,
                   plates_down=True, mirror_from=1, over=[trim_devices(left), trim_devices(right)])

    def trim_devices(k):
        return [f"{DAC}XM{gate}{plate}N{k}" for plate in "DE" for gate in "CNP"]

    def plate_devices(*ks):
        return [f"{DAC}XM{gate}{plate}N{k}" for k in ks for plate in "AB" for gate in "CNP"]

    # lower pair, units 2 and 3
    out = [Row([dummy] * 4, lane=6.4, flip=True, plates_down=True, mirror_from=2,
               centre_on=plate_devices(2, 3)),
           Row([dummy, cu[2], cu[3], dummy], lane=6.4, flip=True, plates_down=True, mirror_from=2,
               centre_on=plate_devices(2, 3))]
    out += switch_rows(2, 3, upper=False)
    out.append(trim_row(2, 3, flip=False))

    # gate drivers of all four units between the pairs, which keeps their outputs and rails out
    # of the channels that the plates use
    for polarity in ("nfet", "pfet"):
        names = (drivers(0, polarity) + drivers(2, polarity)
                 + drivers(3, polarity)[::-1] + drivers(1, polarity)[::-1])
        pmos = polarity == "pfet"
        out.append(Row(fets(names), tap_net="VDD" if pmos else "VSS", nwell=pmos, flip=pmos, aligned=pmos,
                       mirror_from=len(names) // 2, centre_on=plate_devices(0, 1, 2, 3)))

    # packet resistors in the middle, each with its switch end towards its own unit's pair
    packet = take([f"{DAC}XRS{side}{k}" for k, side in
                   ((2, "P"), (2, "N"), (0, "P"), (0, "N"), (1, "N"), (1, "P"), (3, "N"), (3, "P"))])
    out.append(Row([("res", [whole(devices[n], unit(n) >= 2) for n in packet])],
                   centre_on=plate_devices(0, 1, 2, 3)))

    # upper pair, units 0 and 1
    out.append(trim_row(0, 1, flip=True))
    out += switch_rows(0, 1, upper=True)
    out += [Row([dummy, cu[0], cu[1], dummy], lane=6.4, plates_down=True, mirror_from=2,
                centre_on=plate_devices(0, 1)),
            Row([dummy] * 4, lane=6.4, plates_down=True, mirror_from=2, centre_on=plate_devices(0, 1))]

    # ota degeneration and zero resistors, compensation and sense capacitors
    def segments(prefix):
        names = [prefix] if prefix in devices else sorted(
            (n for n in devices if re.fullmatch(re.escape(prefix) + r"\d+", n)), key=unit)
        if not names:
            raise SystemExit(f"the netlist holds no resistor {prefix}")
        return [whole(devices[n], unit(n) % 2 if n != prefix else 0) for n in take(names)]

    def pair_of(p, n, ends=False):
        strips = interleave(segments(OTA + p), segments(OTA + n))
        if ends:
            strips = [(strips[0][0], "VSS", "VSS")] + strips + [(strips[0][0], "VSS", "VSS")]
        return ("res", strips)

    # the resistors in the middle leave the lane of the virtual grounds' spines free
    out.append(Row(mims([OTA + "XCCP", OTA + "XCSP"]) + [pair_of("XR3P", "XR3N"), pair_of("XRCP", "XRCN")]
                   + mims([OTA + "XCSN", OTA + "XCCN"]), centre_on=plate_devices(0, 1, 2, 3)))

    # ota, inside the guard ring; the matched groups end in dummies tied to their rail
    def dummy_of(name, rail):
        return ("fet", (name, (rail,) * 4))

    pair = [OTA + n for n in ("XMP1A", "XMP2A", "XMP2B", "XMP1B", "XMP1C", "XMP2C", "XMP2D", "XMP1D")]
    out.append(Row([dummy_of(pair[0], "VDD")] + fets(pair) + [dummy_of(pair[0], "VDD")],
                   nwell=True, tap_net="VDD", ring="start"))
    others = [OTA + n for n in ("XMPB", "XMPT", "XMPCT", "XMPC1", "XMPC2", "XMPC3", "XMP7P", "XMP7N")]
    out.append(Row(fets(others), nwell=True, tap_net="VDD"))
    load = [OTA + n for n in ("XMN3PA", "XMN3NA", "XMN3NB", "XMN3PB")]
    rest = [OTA + n for n in ("XMN6P", "XMN6N", "XMNC1", "XMNC2", "XMNC3")]
    out.append(Row([dummy_of(load[0], "VSS")] + fets(load) + [dummy_of(load[0], "VSS")] + fets(rest),
                   tap_net="VSS", ring="end"))

    # input resistors and ota loads, each pair between two dummy strips on VSS
    r1 = [f"XR1{side}{k}" for k in range(8) for side in "PN"]
    take(r1)
    strips = [whole(devices[n], unit(n) % 2) for n in r1]
    groups = [("res", [(strips[0][0], "VSS", "VSS")] + strips + [(strips[0][0], "VSS", "VSS")])]
    for p, n in (("XRLP", "XRLN"), ("XRSP", "XRSN")):
        groups.append(pair_of(p, n, ends=True))
    out.append(Row(groups))

    # integrating capacitors, common-centroid; the upper row is flipped so that both rows put
    # their top plates (the virtual grounds) in the channel between them
    out.append(Row(mims(["XC1P0", "XC1N0", "XC1P1", "XC1N1"]), lane=6.4))
    out.append(Row(mims(["XC1N2", "XC1P2", "XC1N3", "XC1P3"]), flip=True, lane=6.4))

    left = sorted(set(devices) - placed)
    if left:
        raise SystemExit("not placed: " + " ".join(left))
    return out
