# CSL stage model

from .cli import evaluate
from .extract import CORNERS, Corner, Device, ExtractionError, extract_device, extract_devices
