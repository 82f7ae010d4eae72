"""Put the model's package (model/tervane_model) on the path, so tests run without installing it."""
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent.parent / "model"
if str(MODEL) not in sys.path:
    sys.path.insert(0, str(MODEL))
