Op-amp output-stage study, outside CI: a class-AB output with current-mode control, and Rc as an NMOS in triode.
Both are patches of the op-amp's sizing step, applied to a scratch copy of the project, never to main; the op-amp
design notes (sections "A class-AB output: first study" and "Rc as a MOSFET") give the results.

From the repository root, with PDK_ROOT and PDK set and build/tables made by `make tables`:

    root=$PWD
    git clone -q . /tmp/opamp_ab && cd /tmp/opamp_ab && git apply studies/opamp_ab/class_ab.patch && ln -s "$root/build" build
    "$root/.venv/bin/python" -m islora.cli size opamp --tables build/tables --out build/studies/opamp_ab/class_ab.toml
    cd "$root"
    .venv/bin/python studies/opamp_ab/bench.py build/studies/opamp_ab/class_ab.toml build/studies/opamp_ab/class_ab \
        tt ss_hot ff_cold ss_hot_fastrc
    .venv/bin/python studies/opamp_ab/bench.py build/studies/opamp_ab/class_ab.toml build/studies/opamp_ab/class_ab \
        --samples 30

triode_rc.patch is used the same way, with triode_rc.toml. bench.py runs signoff's loop bench (benches/loop.spice)
on the netlisted schematic, the supply and output devices' currents at VIN = VCM, and the virtual-ground error of
an inverting gain of -1 with OUT at VCM +/- 0.6 V and 65 uA drawn from or pushed into OUT.
