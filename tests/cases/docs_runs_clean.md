# A document that names runs by command and commit

The osc bench took 137 s at tt (`signoff sim signoff/shrike.toml osc --corner tt` on commit 3289889, schematic).
The CI run (`bash .ci/run`) of commit 96a8fea took 36 minutes.
`make loop CORNER=tt` runs into build/runs/loop_tt, and `make layout` writes build/layout/ring.gds.
The bench's own work/ and tmp/ folders, build/work/ and the kit in /opt/pdk are no folders of the design machine.
