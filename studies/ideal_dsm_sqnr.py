import numpy as np

from divvy_cells.analysis.spectrum import band_bins, sqnr_db

OSR = 64
AMPLITUDE = 0.5


def modulate(signal):
    first = second = 0.0
    out = 1.0
    bits = np.empty_like(signal)
    for n, value in enumerate(signal):
        first += value - out
        second += first - out
        out = 1.0 if second >= 0 else -1.0
        bits[n] = out
    return bits


def rectangular_db(bits, tone):
    power = np.abs(np.fft.rfft(bits)) ** 2
    band = band_bins(len(bits), OSR)
    noise = sum(power[b] for b in range(1, band + 1) if b != tone)
    return 10 * np.log10(power[tone] / noise)


def main():
    print(f"{'periods':>8} {'band bins':>9} {'tone bin':>8} {'rectangular dB':>14} {'hann dB':>8}")
    for periods, tone in ((1024, 3), (8192, 31), (65536, 257)):
        bits = modulate(AMPLITUDE * np.sin(2 * np.pi * tone * np.arange(periods) / periods))
        print(f"{periods:>8} {band_bins(periods, OSR):>9} {tone:>8} {rectangular_db(bits, tone):>14.1f} "
              f"{sqnr_db(bits, tone, OSR):>8.1f}")


if __name__ == "__main__":
    main()
