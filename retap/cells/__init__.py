"""Circuit descriptions: one parameterised ``Cell`` per circuit (see ``base.py``).

Delay-cell module interface (followed by ``starved``, ``diff``, ``regulated``; read by
``line.py`` and ``retap.benches.characterize`` so those stay generic over the cell):

``DEFAULT_SIZES: dict[str, dict]``
    Kit name -> keyword sizes (um) for ``stage`` and ``bias``. Data, not code.

``DIFFERENTIAL: bool``
    False: stage pins are ``(inp, outp, vctrl, <bias nets...>, vdd, vss)``, or with the bias
    alone on the stage's gates ``(inp, outp, <bias nets...>, vdd, vss)`` (the starved cell's vi
    law: vbn and vbp, vctrl reaching only the bias).
    True:  stage pins are ``(inp, inn, outp, outn, vctrl, <bias nets...>, vdd, vss)``.
    A stage is non-inverting from inp to outp (taps share one polarity).

``stage(kit, **sizes) -> Cell``
    One delay stage. Pins are connected *by name* in the line: ``inp/inn`` to the previous
    stage's ``outp/outn``, ``vctrl``, ``vdd``, ``vss`` to the line's nets, and any other pin
    (e.g. ``vbp``) to the line-level net of the same name, which ``bias`` drives.

``bias(kit, **sizes) -> Cell | None``
    Shared bias generator for the line, pins ``(vctrl, <bias nets...>, vdd, vss)`` using the
    same bias-net names as ``stage``; None when the stage needs only vctrl.

Sizes come as ``DEFAULT_SIZES[kit.name]`` overridden by keywords; unknown keywords raise
``InputError``. ``line.line(kit, module, sizes)`` builds the 32-tap line (dummies at both ends,
interpolator from ``interp.py``, tap buffers) from any module that follows this interface.
"""
