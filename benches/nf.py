"""nf: NF of the LNTA at 1.2 GHz with the canceller at its trimmed codes (.noise, no mixer folding), and S11."""

from frontend import noise_figure, open_front_end, reflection, trim_at_phases


def main():
    session, target = open_front_end("nf")
    nf_zero = noise_figure(session, target, (0, 0))
    s11_zero, _ = reflection(session, target, (0, 0))
    print(f"nf_code0_db = {nf_zero:.3f}")
    print(f"s11_code0_db = {s11_zero:.3f}")

    worst_nf, worst_s11 = -1e9, -1e9
    for phase, _, result in trim_at_phases(session, target):
        figure = noise_figure(session, target, result.code)
        s11, _ = reflection(session, target, result.code)
        print(f"leakage at {phase} deg: code R {result.code[0]:+d} C {result.code[1]:+d}, "
              f"NF {figure:.3f} dB, S11 {s11:.2f} dB, {result.readings} readings")
        worst_nf, worst_s11 = max(worst_nf, figure), max(worst_s11, s11)
    print(f"nf_db = {worst_nf:.3f}")
    print(f"s11_db = {worst_s11:.3f}")


if __name__ == "__main__":
    main()
