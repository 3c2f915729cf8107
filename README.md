# ANCIL

ANCIL is a Python library of typed layout primitives for IHP SG13G2. Each primitive is a frozen dataclass that writes its own SPICE subcircuit, GDS and LEF abstract, so a capacitor ratio or a device size is stated once and cannot drift between schematic and layout. With it we build a switched-capacitor quadrature band-pass delta-sigma modulator (fs = 32 MS/s, IF at 3fN/4) and a brown-out monitor with an npn13G2 delta-VBE threshold.

## Commands

```
make          # build every SPICE, GDS and LEF view into build/
make test     # unit tests, own checks, and a whole signoff run of every configuration
```

Both run from the repository root with `PDK_ROOT` pointing at the process kits (ihp-sg13g2). `make test` also prints signoff/pending, the list of open items.

## Tools

| Tool | Used for |
|---|---|
| KLayout (`klayout -zz`, Python module `klayout.db`) | drawing, the guard-ring check, and the kit's cmim PCell against which the drawn capacitor unit is tested |
| ngspice 45 with the kit's models | benches, run by signoff |
| signoff | sign-off: DRC, LVS, extraction, LEF, benches on the extracted netlists, faults |
| Python 3.11 with pytest | unit tests and our own checks |

`signoff` is a needed tool. Only its last line `SIGNOFF PASS` counts as signed off. The limits under signoff/*.limits.toml are copies of the locked specification and are never edited.

## Layout

| Path | Contents |
|---|---|
| ancil/ | technology data, the primitive base class, LEF writer, build script, example instances |
| ancil/primitives/ | CapArray, SwitchPair, SubstrateRing |
| benches/ | ngspice decks that print `name = value` |
| scripts/ | own checks: guard rings, extracted capacitance against a hand calculation |
| signoff/ | sign-off configurations, limits, ring list, pending list |
| tests/ | pytest suites, cases, fixtures and fault patches |
| doc/ | design notes and the design-review table |
| views/ | committed copies of the generated LEF and SPICE views (`make commit-views`), compared with every build |
