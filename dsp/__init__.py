from .bitstream import BitstreamError, d_from_fd, read_bitstream, read_fd, write_fd
from .cic import cic2, cic2_centre
from .spectrum import PolarityError, measure

__all__ = ["BitstreamError", "PolarityError", "cic2", "cic2_centre", "d_from_fd", "measure",
           "read_bitstream", "read_fd", "write_fd"]
