Loop input pulled below VSS at the clock rise
=============================================

The stress bench showed ``sfb`` pulled to -107 mV at each clock rise at fast,
which put 1.43 V across the output PMOS of ``xsfb``. ``sfb`` gates the
lower PMOS of ``xh``, and that device is on while ``h`` is high. When ``ck``
rises, ``h`` and the PMOS's source node both fall through its channel, and the
channel capacitance pulls ``sfb`` down with them. The only device holding
``sfb`` at VSS was the 0.15 um output NMOS of ``xsfb``.

Fix: the output NMOS of ``xsfb`` is 0.6 um. ``sfb`` now stays above -46 mV at
fast. We also tried swapping the inputs of ``xh`` so that ``sfb`` drives the
upper PMOS, which removes the coupling. It was dropped because the inner node
of ``xh`` is then left at VDD when ``sfb`` rises and is dumped onto ``h`` when
``ck`` falls, which put 1.51 V across the lower PMOS.
