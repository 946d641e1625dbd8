=====================
jeage NBTI shift model
=====================

1 Design
========

Every PMOS of an aged netlist carries its own threshold shift, computed from
the reaction-diffusion model that the paper on an equivalent circuit for NBTI
takes from Vattikonda and co-workers (section Modeling), with the coefficients
of its Table I. The shift depends on the age of the corner, on the stress
fraction of the device under the corner's workload, and on the device's oxide
and threshold at the corner. It is applied as a DC source in series with the
gate, so the device sees its gate raised by the shift and its threshold
magnitude grows by the same amount.

The coefficients are published 45 nm values applied to sky130 as an
assumption, not a sky130 calibration. The code is ``src/jeage/nbti.py``, the
coefficients are in ``tech/nbti.toml``, and the tables of section 7 are
written by ``jeage nbti-tables`` (``make nbti-tables``).

2 Stress from the reaction-diffusion model
==========================================

Under negative gate bias, holes of the inversion layer break Si-H bonds at the
interface. Each broken bond leaves an interface trap and frees a hydrogen atom
that diffuses into the oxide. The generation rate of traps is
``dNit/dt = kf (N0 - Nit) - kr NH(0) Nit``, where ``N0`` is the density of
bonds, ``NH(0)`` the hydrogen density at the interface and ``kf`` and ``kr``
the dissociation and annealing rates. Soon after stress begins the two terms
balance, so ``NH(0) Nit`` is close to ``(kf/kr) N0``. The freed hydrogen fills
a diffusion front of depth ``sqrt(D t)``, and every trap has released one
atom, so ``Nit`` is about ``NH(0) sqrt(D t)``. Eliminating ``NH(0)`` gives
``Nit^2 = (kf N0 / kr) sqrt(D t)``, which is the time exponent of 1/4 for
atomic hydrogen.

The traps hold charge, and the threshold moves by ``dVth = q Nit / Cox``, as the
paper states in its section Modeling. Squaring, ``dVth^2 = Kv t^(1/2)``, where
``Kv`` gathers ``(q/Cox)^2 (kf N0/kr) sqrt(D)``. The field drives ``kf`` through
``exp(Eox/E0)``, and the diffusion and the reaction share the activation energy
``Ea`` through ``exp(-Ea/kT)``. In the paper's empirical form,

    Kv = A tox sqrt(Cox (VGS - Vth)) (1 - VDS / (alpha (VGS - Vth))) exp(Eox/E0) exp(-Ea/kT)

with ``Eox = (VGS - Vth)/tox`` and all voltages as magnitudes. The static shift
after a stress time ``t`` is then

    dVth(t) = sqrt(Kv t^(1/2)) + dv = sqrt(Kv) t^(1/4) + dv

where ``dv`` is the fast component of oxide traps and other non-hydrogen
charge, which the paper keeps as a constant (section Modeling). A stress that
starts from an earlier shift ``dVth0`` adds its new term under the root,
``dVth = sqrt(Kv (t - t0)^(1/2) + dVth0^2) + dv``.

The paper prints the stress equation twice, and the two forms differ. The form
of section Modeling reads ``dVth = sqrt(Kv) (t - t0)^(1/2) + dVth0^2 + dv``: the
root covers ``Kv`` alone, so the shift grows as ``t^(1/2)``, which contradicts the
exponent of 1/4 that hydrogen diffusion gives, and it adds a squared voltage to
a voltage. The form of section Equivalent Circuit (its equation 6) puts the
time term and the squared earlier shift under one root, as the derivation
above does. Its printed time exponent of 5/2 does not follow from the model and
is read as 1/2, the exponent of ``dVth^2``. The implemented stress form matches
this second printed form, with ``dv`` added once outside the root. The first
form is not used, for the two reasons above.

The recovery equation is the paper's,
``dVth = (dVth0 - dv) (1 - sqrt(eta (t - t0) / t))``, where ``t0`` is the start of
relaxation and ``t`` the total time since stress began. The fast component
leaves at once and the hydrogen part anneals as the front diffuses back.

The paper's equation 7 also carries a factor ``beta`` that relates the
threshold to a body bias, because its equivalent circuit applies the shift
through ``VBS``. jeage applies the shift as a gate source, so ``beta`` is not
used. At the stress bias ``VDS = 0``, so the drain factor is 1 whether it
multiplies, as in equation 7, or divides, as in section Modeling.

3 Coefficients and units
========================

The table below gives each coefficient of Table I and each term of ``Kv`` with
the unit the code uses.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Term
     - Value or source
     - Unit and reading
   * - ``A``
     - 1.8 mV/nm/C^0.5
     - Taken as 1.8e-3 in V, multiplied by ``tox`` in nm. The printed unit
       does not close with the others, so ``A`` is an empirical factor whose
       implied unit makes ``Kv`` come out in V^2/s^0.5.
   * - ``tox``
     - model card
     - nm in ``Kv``'s leading factor, cm in ``Eox`` and ``Cox``.
   * - ``Cox``
     - ``epsrox eps0 / tox``
     - F/cm2, the reading chosen in section 4.
   * - ``VGS``, ``VDS``
     - stress bias
     - V, magnitudes: ``VGS = VDD`` and ``VDS = 0``.
   * - ``Vth``
     - ngspice at the corner
     - V, magnitude of the constant-current threshold.
   * - ``E0``
     - 2.0 MV/cm
     - V/cm. Table I prints MeV/cm, which is read as MV/cm since ``E0``
       divides a field.
   * - ``alpha``
     - 1.3
     - none.
   * - ``Ea``
     - 0.13 eV
     - eV, with ``k = 8.617e-5 eV/K`` and ``T`` in kelvin.
   * - ``eta``
     - 0.35
     - none.
   * - ``dv``
     - 5.0 mV
     - V.
   * - ``Kv``
     - computed
     - V^2/s^0.5, so that ``sqrt(Kv) t^(1/4)`` is in V for ``t`` in s.

4 The unit of the oxide capacitance
===================================

``A`` is given per C^0.5, so ``Kv`` depends on the unit in which ``Cox`` is read.
Reading it in F/m2 in place of F/cm2 multiplies ``Kv`` by 100 and the shift by
10, and reading it in F/um2 divides the shift by 100. The reading is fixed by
comparison with the paper's Table II at the paper's stated conditions (45 nm
devices, 1.1 V, 100 C, an inverter input of duty 0.5), not by
calibration.

The paper prints neither the oxide thickness nor the threshold of its PMOS.
The comparison therefore assumes an oxide of 1.3 nm and a threshold
magnitude of 0.49 V, values of this document and not of the paper, and Table 2
of section 7 gives the 5-year figure over 1.1 to 1.4 nm and 0.40 to 0.50 V.
Table 1 of section 7 prints the model beside Table II from 1 hour to 5 years,
as a percentage of the threshold, both static and with the long-term form of
section 5 at duty 0.5.

With F/cm2 the static form gives 2.2 % at 1 hour and 17.9 % at 5 years against
Table II's 2.3 % and 22.7 %, and the duty-0.5 form gives 9.3 % at 5 years.
F/m2 gives 170 % static and 84 % at duty 0.5, and F/um2 gives about 1 %, the
fast component alone. Only F/cm2 lies within a factor of two of the table, so
``tech/nbti.toml`` reads ``Cox`` in F/cm2. The duty-0.5 figure lies below the
table by about a factor of 2.4. The paper's circuit integrates stress and
relaxation times in HSPICE with a recovery that the text does not fully state,
so the project reports this gap and does not tune any coefficient to close it.

5 Periodic stress and the long-term form
========================================

A device whose gate is low a fraction ``DF`` of the time sees alternating
stress and recovery, and a corner needs its shift after an age of up to 87600
hours. Three ways of continuing the equations over many cycles were rejected.

Applied cycle by cycle, with each stress phase continuing from the equivalent
static time of the present shift, each recovery at cycle ``n`` removes a share
near ``sqrt(eta (1 - DF) / n)`` of the hydrogen part. The shift at a fixed age
then falls with the cycle count ``N`` as ``N^(-1/8)``, about 8 % for each doubling,
and reaches some 18 % of the static shift at ``N = 65536`` for ``DF = 0.5``. A
corner cannot depend on a clock frequency that no workload states.

Continuing each stress phase by adding squared shifts, as both printed stress
formulas do, is independent of frequency in the long term. Each cycle then adds
``Kv (DF T)^(1/2)`` to ``dVth^2`` and the recovery removes
``2 sqrt(eta (1 - DF) / n)`` of it. Setting ``dVth^2 = c n^(1/2)`` gives
``c = Kv (DF T)^(1/2) / (2 sqrt(eta (1 - DF)))`` for large ``n``, and so the static
shift times ``(DF / (4 eta (1 - DF)))^(1/4)``. That exceeds the static shift above
``DF = 4 eta / (1 + 4 eta)``, which is 0.583 at ``eta = 0.35``, and a device cannot
age faster in part-time stress than in full-time stress.

A factor of ``DF`` alone, such as the static shift of the accumulated stress time
``DF t``, drops the recovery equation and with it ``eta``. The specification
takes the shift from the paper's stress and recovery equations, so this form
is not used either.

The implemented form follows the paper's equivalent circuit, whose integrators
accumulate the stress time and the relaxation time of each transistor and feed
them to the stress and recovery sources (section Equivalent Circuit). Over an
age ``t`` the stress equation acts over the accumulated stress time ``DF t`` and
the recovery equation over the accumulated relaxation time ``(1 - DF) t`` within
the total ``t``, which gives the form below.

    dVth(DF, t) = sqrt(Kv) (DF t)^(1/4) (1 - sqrt(eta (1 - DF))) + dv    for DF > 0
    dVth(0, t)  = 0

This is the project's reading of the paper. It uses both equations and the
coefficients of Table I, depends on no cycle count or frequency, rises with
``DF``, never exceeds the static shift of the same age, equals it at ``DF = 1``
and is zero at ``DF = 0``. The shift is read at the end of a stress phase, when
the fast component ``dv`` is present, which is the larger value and the one a
rising arc sees when the gate has just been low. Table 3 of section 7 gives it
beside the three rejected forms over ``DF`` from 0.1 to 1.

6 Device inputs and the sky130 PMOS
===================================

For each device geometry of a cell (model, width, length), one ngspice job at
the corner's model section and temperature sweeps the gate of a lone device
with the source and bulk at VDD and the drain 50 mV below, and reads the
threshold magnitude as the gate drive at which the drain current equals
100 nA times W/L. The same job prints the device's model parameters with
``showmod``, from which the oxide thickness ``toxe`` and its permittivity
``epsrox`` of the bin that ngspice selects are read. For the
sky130_fd_pr__pfet_01v8_hvt devices of the cells ``toxe`` is 4.23 nm in every
bin. The stress bias is ``VGS = -VDD``, ``VDS = 0`` at the corner temperature.

Table 4 of section 7 gives the shift of the reference device, w = 1 um and
l = 0.15 um, at 1 s, 1e4 s, 1e8 s and 87600 h, static and at ``DF`` of 0.5 and
0.9. With the measured threshold of 0.897 V the static shift at 1e8 s is
39.7 mV. The design review's estimate of about 49 mV at 1e8 s follows when
the model card's ``vth0`` of -0.468 V stands in for the device's threshold,
which raises the overdrive from 0.90 V to 1.33 V.

7 Tables
========

The tables below are generated by ``make nbti-tables`` and printed by CI.

.. include:: nbti_tables.rst

8 Tests
=======

``tests/test_nbti.py`` shows that the shift rises with ``DF`` at 0.1, 0.5, 0.9 and
0.99, never exceeds the static shift, equals it at ``DF = 1`` and is zero at
``DF = 0``. It shows that the implemented form takes no cycle count while the
cycle-by-cycle form falls by about 8 % for each doubling, that doubling
``eta`` changes the shift, and that only the F/cm2 reading lies within a factor
of two of Table II. A hand calculation of ``Kv`` and of the shift at ``DF = 0.5``
and 87600 h gives 27.64 mV, which the code meets within 0.1 %. A stress
fraction just outside 0 to 1, a negative age and a missing or garbled
coefficient file are errors.
