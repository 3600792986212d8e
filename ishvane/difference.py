import numpy as np


def polarity(value):
    return 1 if value > 0 else -1


def decide(p, q):
    return int(p == q == 1) - int(p == q == -1)


def run(x, offsets=(0.0, 0.0, 0.0), chopped=True):
    """Difference equations of the modulator, in units of VR.

    x holds the sampled input of each clock; offsets are the input-referred
    offsets of the x, a1 and a2 comparators. Returns y and both residues at
    the end of each clock.
    """
    count = len(x)
    y = np.zeros(count)
    a1_held = np.zeros(count)
    a2_held = np.zeros(count)
    a1 = a2 = 0.0
    code1 = code2 = 0.0
    sign_a1_held = -1
    chop = 1

    for n in range(count):
        chop = -chop if chopped else 1

        def read(value, offset):
            return chop * polarity(chop * value + offset)

        sign_x = read(x[n], offsets[0])
        sign_a2 = read(a2, offsets[2])

        # quantizer
        y[n] = code2 + sign_a2 / 2

        # integrator 1
        t1 = decide(sign_x, sign_a1_held)
        a1 = a1 + x[n] - t1
        code1 = code1 + t1 - y[n]
        sign_a1 = read(a1, offsets[1])

        # integrator 2
        t2 = decide(sign_a1, sign_a2)
        a2 = a2 + a1 - t2
        code2 = code2 + code1 + t2 - y[n]
        sign_a1_held = sign_a1

        a1_held[n] = a1
        a2_held[n] = a2

    return y, a1_held, a2_held
