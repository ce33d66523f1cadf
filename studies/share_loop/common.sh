# SETTINGS
pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/ihp-sg13g2/libs.tech/ngspice/models
spiceinit=$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit
jobs=${JOBS:-3}
samples=${SAMPLES:-30}
started=$SECONDS
variants=${VARIANTS:-committed before v1 v2 v3 v4 v5 v6 v7 v8}
before=8ebd8a2
cell_order="ldo_pass ldo_div ldo_pair ldo_amp ldo_ctrl ldo_bias ldo_hold ldo_core ldo_cout ldo"
mkdir -p "$runs"
runs=$(cd "$runs" && pwd)

# CELLS
# The variant before and the attempts take the cells of commit $before from git, because the
# attempts edit the cells from before the steering pair. A clone without that commit stops here.
cell_text() {
  if [ "$1" = committed ]; then
    cat "../../cells/$2.spice"
  else
    git show "$before:cells/$2.spice"
  fi
}

# Each line of an edit must change the netlist by itself. An attempt whose line no longer
# matches its cells would otherwise run as those cells under its own name.
build_cells() {
  local variant=$1 state=$2
  local file=$runs/cells/${variant}_$state.spice
  local edits=() edit line cell
  mkdir -p "$runs/cells"
  case $variant in
    committed | before) ;;
    *)
      if [ ! -f "attempts/$variant.sed" ]; then
        echo "no variant $variant" >&2
        exit 1
      fi
      edits+=("attempts/$variant.sed")
      ;;
  esac
  for cell in $cell_order; do cell_text "$variant" "$cell" || exit 1; done > "$file"
  if [ "$state" = open ]; then edits+=(open.sed); fi
  for edit in "${edits[@]}"; do
    while IFS= read -r line; do
      case $line in ''|'#'*) continue ;; esac
      if sed -e "$line" "$file" | cmp -s - "$file"; then
        echo "$edit matches no line of the cells: $line" >&2
        exit 1
      fi
    done < "$edit"
    sed -i -f "$edit" "$file"
  done
}

cells_of() {
  echo "$runs/cells/${1}_$2.spice"
}

# DECK HEADER
# The nominal sample takes the libraries without mismatch and seed 1.
header() {
  local title=$1 sample=$2 vdd=$3 iload=$4 cells=$5
  local mismatch=_mismatch seed=$sample
  if [ "$sample" = nominal ]; then
    mismatch=
    seed=1
  fi
  cat <<DECK
$title
.lib $models/cornerMOSlv.lib mos_tt$mismatch
.lib $models/cornerMOShv.lib mos_tt$mismatch
.lib $models/cornerRES.lib res_typ$mismatch
.lib $models/cornerCAP.lib cap_typ$mismatch
.lib $models/cornerHBT.lib hbt_typ$mismatch
.lib $models/cornerDIO.lib dio_tt
.option seed=$seed rshunt=1e11
.temp 27
.param vdd=$vdd
.param iload=$iload
.include $cells
DECK
}

# CIRCUIT FOR THE STUDY'S OWN DECKS
circuit() {
  cat <<'BODY'
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0
ILOAD vout 0 {iload}
xdut vin 0 vout vsense vref ibias ldo
BODY
}

# RUN FOLDER
new_run() {
  mkdir -p "$1"
  rm -f "$1/run.out" "$1/status"
  cp "$spiceinit" "$1/"
}

# RUNS
# Reads run folders on standard input and runs JOBS of them at once.
run_decks() {
  xargs -P "$jobs" -I{} sh -c \
    'cd "$1" || exit 1; PDK_ROOT="$2" PDK=ihp-sg13g2 ngspice -b deck.cir > run.out 2>&1; echo $? > status' \
    sh {} "$pdk_root"
}

# PARTS
# Builds the closed cells of every variant and empties the part's manifest.
begin_part() {
  local variant
  for variant in $variants; do
    build_cells "$variant" closed
  done
  mkdir -p "$runs/$1"
  manifest=$runs/$1/manifest
  : > "$manifest"
}

# Prints the part's table from its manifest through PART.awk, after any awk files given after
# the part's name, with the figures of each run in PART_samples.txt.
table() {
  local part=$1 file programs=()
  shift
  for file in "$@" "$part.awk"; do
    programs+=(-f "$file")
  done
  awk -v runs="$(wc -l < "$manifest")" -v seconds=$((SECONDS - started)) \
    -v detail="$runs/${part}_samples.txt" "${programs[@]}" "$manifest" \
    | tee "$runs/$part.txt"
}
