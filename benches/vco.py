from tools import bench

IIN = 20e-6
# the regulated rail at its level with the typical resistors; the core's benches run the ring from fdsm_reg itself
VR = 1.58


def deck(setup, title, code, loads):
    trims = "\n".join(f"vtrim{bit} trim{bit}_drive 0 dc {level}\nrtrim{bit} trim{bit}_drive trim{bit} 1k"
                      for bit, level in zip((4, 3, 2, 1, 0), bench.trim_levels(code, setup.vdd)))
    includes = "\n".join(f'.include "{path}"' for path in loads)
    return f"""* {title}
.include "{setup.header}"
.include "{setup.netlist}"
{includes}
.temp {setup.temp}

vdda vdda 0 dc {setup.vdd}
vr vr 0 dc {VR}

* input current with its source impedance
iin vdda iin dc {IIN}
rin vdda iin 10meg

* trim pins
{trims}

xvco vdda 0 iin trim4 trim3 trim2 trim1 trim0 ring vr fdsm_vco
xbuf vdda 0 ring d vr fdsm_buf
xquant vdda 0 0 d y fdsm_quant

* estimated wire loads to the buffer and the quantizer, as in fdsm_core
cring ring 0 8f
cd d 0 8f

{bench.TRANSIENT_SOLVER}
.ic v(ring)=0
.save v(ring)
.end
"""


def ring_frequency(setup, code, loads, guess):
    """Ring frequency at the ring node, timed as the core's benches time it, with its record sized from the guess."""
    name = f"vco_code{code:02d}"
    stop = bench.record_stop(setup.settle, guess, setup.periods)
    return bench.timed_ring(setup, name, deck(setup, name, code, loads), setup.vdd, stop, node="ring")


def main():
    setup = bench.Setup.from_environment()
    # the buffer, the quantizer and the regulator stay schematics, so the bench includes them itself
    loads = bench.ring_loads(setup.folder) + [bench.standard_cells()]
    result = bench.guided_trim(lambda code, guess: ring_frequency(setup, code, loads, guess))
    for code, frequency in result.trials:
        print(f"trial: code {code:2d} gives {frequency / 1e6:.4f} MHz")
    bench.say("code", result.code)
    bench.say("fc_mhz", result.frequency / 1e6)


if __name__ == "__main__":
    main()
