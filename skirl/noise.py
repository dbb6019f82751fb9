import math

BOLTZMANN = 1.380649e-23


def noise_factor(inoise, source_resistance, emf_per_input=1.0, temperature=290.0):
    for label, value in (("input noise", inoise), ("source resistance", source_resistance),
                         ("source EMF per input", emf_per_input), ("temperature", temperature)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{label} must be positive and finite, not {value}")

    # inoise is referred to the bench's input source, which sets only part of the source EMF
    emf_noise = emf_per_input * inoise
    return emf_noise ** 2 / (4 * BOLTZMANN * temperature * source_resistance)


def nf_db(inoise, source_resistance, emf_per_input=1.0, temperature=290.0):
    return 10 * math.log10(noise_factor(inoise, source_resistance, emf_per_input, temperature))
