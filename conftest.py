import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

# benches/model.py shadows the model package once a test module puts benches/ first on the path
import model.parameters  # noqa: E402,F401
