======================
jeage NBTI shift model
======================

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
``Ea`` through ``exp(-Ea/kT)``. The flow takes ``Kv`` in the empirical form

    Kv = A tox sqrt(Cox (VGS - Vth)) (1 - VDS / (alpha (VGS - Vth))) exp(Eox/E0) exp(-Ea/kT)

with ``Eox = (VGS - Vth)/tox`` and all voltages as magnitudes. The paper prints
this form without the factor ``tox``, and section 3 gives the project's reading
of it. The static shift after a stress time ``t`` is then

    dVth(t) = sqrt(Kv t^(1/2)) + dv = sqrt(Kv) t^(1/4) + dv

where ``dv`` is the fast component of oxide traps and other non-hydrogen
charge, which the paper keeps as a constant (section Modeling). A stress that
starts from an earlier shift ``dVth0`` adds its new term under the root,
``dVth = sqrt(Kv (t - t0)^(1/2) + dVth0^2) + dv``.

The paper prints the stress equation twice, and the implemented form
``sqrt(Kv (t - t0)^(1/2) + dVth0^2) + dv`` is neither as printed. The form of
section Modeling reads ``dVth = sqrt(Kv) (t - t0)^(1/2) + dVth0^2 + dv``. It has
the same terms, the same exponent of 1/2 and ``dv`` outside the root, and
differs from the implemented form only in the extent of the root, which covers
``Kv`` alone. Read as printed, the shift would grow as ``t^(1/2)`` against the
exponent of 1/4 that hydrogen diffusion gives, and a squared voltage would be
added to a voltage.

Equation 6 of section Equivalent Circuit reads
``dVth = sqrt(Kv (t - t0)^(5/2) + V(z)^2 + dv)``, where the circuit's node
voltage ``V(z)`` takes the place of ``dVth0``. It puts the time term and the
squared earlier shift under one root, as the derivation above does, and
differs from the implemented form in two places. Its time exponent is 5/2,
which does not follow from the model and is read as 1/2, the exponent of
``dVth^2``. Its ``dv`` stands inside the root, where the implemented form adds it
once outside, as the form of section Modeling does and as a constant fast
component requires.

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
     - Taken as 1.8e-3 in V, multiplied by ``tox`` in nm, the project's
       reading given below. The rest of the printed unit does not close with
       the others, so ``A`` is an empirical factor whose implied unit makes
       ``Kv`` come out in V^2/s^0.5.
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
     - V, added once outside the root.
   * - ``Kv``
     - computed
     - V^2/s^0.5, so that ``sqrt(Kv) t^(1/4)`` is in V for ``t`` in s.

The paper prints ``Kv`` without the oxide thickness (section Modeling), while
the unit of ``A``, mV/nm/C^0.5, holds a length in nm that only a length in nm
cancels. The flow multiplies by ``tox`` in nm, as the model of Vattikonda and
co-workers that the paper cites does. This is the project's reading of the
paper and not a printed value. Equation 7 of section Equivalent Circuit
carries a further factor between ``A`` and the root, printed as alpha in the
same line that prints ``Cox`` as C alpha. Read as alpha it would leave the nm of
``A`` open, as the form of section Modeling does.

The reading multiplies ``Kv`` by ``tox`` in nm, 4.23 for the sky130 PMOS, and so
the root term of the shift by the square root of 4.23, about 2.06. For
sky130_fd_pr__pfet_01v8_hvt with w = 1 um and l = 0.15 um at 25 C the static
shift at 1e8 s is 39.7 mV with the factor, of which ``dv`` is 5 mV (Table 4 of
section 7, ``make nbti-tables``). Without the factor it would be about
21.9 mV, the root term falling from 34.7 mV to 16.9 mV. No target writes that
figure. It is the same function of ``src/jeage/nbti.py`` with ``Kv`` divided by
4.23, and the command of section 6 prints it.

4 The unit of the oxide capacitance
===================================

``A`` is given per C^0.5, so ``Kv`` depends on the unit in which ``Cox`` is read.
Reading it in F/m2 in place of F/cm2 multiplies ``Kv`` by 100 and the shift by
10, and reading it in F/um2 divides the shift by 100. The reading is chosen by
a comparison with the inverter column of the paper's Table II at the paper's
stated conditions (45 nm devices, 1.1 V, 100 C, an inverter input of duty
0.5), and not by calibration.

The paper prints neither the oxide thickness nor the threshold of its PMOS.
The comparison therefore assumes an oxide of 1.3 nm and a threshold
magnitude of 0.49 V, values of this document and not of the paper, and Table 2
of section 7 gives the 5-year figure over 1.1 to 1.4 nm and 0.40 to 0.50 V.
Table 1 of section 7 prints the model beside Table II from 1 hour to 5 years,
as a percentage of the threshold, both static and with the long-term form of
section 5 at duty 0.5. Both columns carry the factor ``tox`` of section 3.

The reading was judged on the static column. With F/cm2 the static shift is
17.9 % of the threshold at 5 years against Table II's 22.7 %, and 2.2 % at
1 hour against 2.3 %. F/m2 gives 170 % static at 5 years, and F/um2 gives
about 1 %, the fast component alone. Only F/cm2 lies within a factor of two of
the table, so ``tech/nbti.toml`` reads ``Cox`` in F/cm2.

The duty-0.5 column, which has the paper's own input, gives 9.3 % at 5 years
with F/cm2, about 2.4 times below the table (84 % with F/m2). The paper's
circuit integrates stress and relaxation times in HSPICE with a recovery that
the text does not fully state. The project reports this gap, in this section
and in ``signoff/pending``, and tunes no coefficient to close it. Every figure
of this section is printed by ``make nbti-tables``.

5 Periodic stress and the long-term form
========================================

A device whose gate is low a fraction ``DF`` of the time sees alternating
stress and recovery, and a corner needs its shift after an age of up to 87600
hours. Three ways of continuing the equations over many cycles were rejected.

Applied cycle by cycle, with each stress phase continuing from the equivalent
static time of the present shift, each recovery at cycle ``n`` removes a share
near ``sqrt(eta (1 - DF) / n)`` of the hydrogen part. The hydrogen part at a
fixed age then falls with the cycle count ``N`` as ``N^(-1/8)``, about 8 % for each
doubling. At ``N = 65536`` and ``DF = 0.5`` it is some 18 % of the static one.
Table 3 of section 7 (``make nbti-tables``) gives 13.56 mV against a static
51.28 mV, and with the 5 mV of ``dv`` taken from both that is 8.56 mV against
46.28 mV. A corner cannot depend on a clock frequency that no workload
states.

Continuing each stress phase by adding squared shifts, as the stress form of
section 2 and equation 6 do when each phase starts a new ``t0``, is independent
of frequency in the long term. Each cycle then adds ``Kv (DF T)^(1/2)`` to
``dVth^2`` and the recovery removes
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
0.9, each with ``dv`` included. With the measured threshold of 0.897 V and an
oxide of 4.23 nm (Table 3) the static shift at 1e8 s is 39.7 mV
(``make nbti-tables``).

The design review of the architecture estimated about 49 mV at 1e8 s, a
figure that leaves ``dv`` out. It follows when the model card's ``vth0`` of
-0.468 V stands in for the device's threshold, which raises the overdrive from
0.90 V to 1.33 V, and with ``dv`` it is about 54.3 mV. The measured threshold
is the one the flow uses. No target writes the 54.3 mV of the model card's
threshold or the 21.9 mV of section 3. The command below prints both with the
functions of ``src/jeage/nbti.py``, one line per threshold, giving the static
shift at 1e8 s in mV with the factor ``tox`` and then with ``Kv`` divided by
``tox`` in nm. It runs from the top of the repository.

::

    PYTHONPATH=src .venv/bin/python -c "
    from jeage.nbti import read_coefficients, stress_rate, static_shift
    c = read_coefficients()
    for vth in (0.8970, 0.468):
        kv = stress_rate(c, 4.23e-9, vth, 1.8, 0.0, 25.0)
        print(vth, round(1e3 * static_shift(kv, 1e8, c.delta_v), 2),
              round(1e3 * static_shift(kv / 4.23, 1e8, c.delta_v), 2))"

It prints 39.73 and 21.89 mV for the measured threshold, and 54.32 mV with the
factor for the model card's.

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
of two of Table II in the static column at 5 years. A hand calculation of ``Kv``
and of the shift at ``DF = 0.5`` and 87600 h gives 27.64 mV, which the code
meets within 0.1 %. A stress
fraction just outside 0 to 1, a negative age and a missing or garbled
coefficient file are errors.
