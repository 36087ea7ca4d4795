"""Loop-break copy of the amplifier in the stability bench"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instances(text, subckt):
    """Instance lines of one subcircuit, as word lists."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(words)
    return lines


def test_open_loop_copy_matches_the_amplifier():
    amplifier = instances((ROOT / "spice/rhimir_amp.spice").read_text(), "rhimir_amp")
    bench = instances((ROOT / "benches/stability.sp").read_text(), "amp_open")
    print(f"\n  rhimir_amp has {len(amplifier)} instances, the stability bench's copy {len(bench)}")
    assert sum(1 for words in amplifier if words[0].startswith("X")) == 6
    assert len(bench) == len(amplifier)
    for mine, theirs in zip(amplifier, bench):
        if mine[0] == "Xcore":
            # the core's D3 port is joined to G in the amplifier and opened in the bench
            assert mine[3] == "G" and theirs[3] == "D3"
            mine, theirs = mine[:3] + mine[4:], theirs[:3] + theirs[4:]
        if mine[0] == "Xamb":
            # the bench holds the ambient servo off, where the amplifier has its AMB pin
            assert mine[3] == "AMB" and theirs[3] == "VSS"
            mine, theirs = mine[:3] + mine[4:], theirs[:3] + theirs[4:]
        assert mine == theirs, f"{mine[0]} differs: {' '.join(mine)} against {' '.join(theirs)}"


def test_open_loop_copy_sees_a_changed_amplifier():
    amplifier = (ROOT / "spice/rhimir_amp.spice").read_text()
    changed = amplifier.replace("Xconv VDD VSS DX DY Z IBIAS VBPC", "Xconv VDD VSS DX DY Z VBPC IBIAS")
    assert changed != amplifier
    bench = instances((ROOT / "benches/stability.sp").read_text(), "amp_open")
    differs = [a != b for a, b in zip(instances(changed, "rhimir_amp"), bench)]
    print(f"\n  a swapped port pair shows in {sum(differs)} instances")
    assert sum(differs) == 3  # Xcore's opened port, Xamb held off and the swapped Xconv
