import argparse
import sys

from .bitstream import BitstreamError, d_from_fd, read_bitstream
from .cic import cic2
from .spectrum import PolarityError, measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsp",
                                     description="SNDR of a gonbeat FD bitstream after second-order CIC decimation")
    parser.add_argument("file", help="FD bitstream, '# gonbeat fd fclk=<Hz> n=<clocks>' then FD0..FD3 a line")
    parser.add_argument("--fin", type=float, required=True, help="input sine frequency, Hz")
    parser.add_argument("--band", type=float, required=True, help="signal band, Hz")
    parser.add_argument("--ratio", type=int, required=True, help="decimation ratio")
    parser.add_argument("--phase", type=float, help="input sine phase at the first decimated sample, rad")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted as distortion")
    args = parser.parse_args(argv)

    try:
        fd, fclk = read_bitstream(args.file)
        y = cic2(d_from_fd(fd), args.ratio)
        result = measure(y, fclk / args.ratio, args.fin, args.band, input_phase=args.phase, harmonics=args.harmonics)
    except (BitstreamError, PolarityError, ValueError) as err:
        print(f"dsp: {err}", file=sys.stderr)
        return 1

    for name in ("sndr_db", "snr_db", "thd_db"):
        print(f"{name} = {result[name]:.3f}")
    print(f"signal_amplitude = {result['signal_amplitude']:.6g}")
    print(f"bin_hz = {result['bin_hz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
