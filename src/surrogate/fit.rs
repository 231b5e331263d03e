use super::model::Kernel;
use super::sample::{self, Pair, Range, Sample, CANDIDATES_PER_AXIS, SCORE_DIGITS};
use super::table::{self, Refinement, Table, GENERATOR_LINE, MAX_NODES, REFINE_PCT};
use crate::error::{Error, Result};
use crate::files;
use crate::stack::{describe, Stack};
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub kit: String,
    /// None fits every conductor of the kit
    pub layer: Option<String>,
    pub budget: usize,
    pub jobs: Option<usize>,
    /// build/ is written under this folder
    pub out_root: PathBuf,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Fitted {
    pub samples: Vec<Sample>,
    pub pair: Pair,
    pub table: Table,
    pub refinement: Refinement,
}

/// A rayon pool of `jobs` threads, or of every core.
pub fn pool(jobs: Option<usize>) -> Result<rayon::ThreadPool> {
    let mut builder = rayon::ThreadPoolBuilder::new();
    if let Some(count) = jobs {
        if count == 0 {
            crate::fail!("--jobs 0: at least one thread is needed");
        }
        builder = builder.num_threads(count);
    }
    builder.build().map_err(|error| Error(format!("thread pool: {error}")))
}

pub fn layer_range(stack: &Stack, layer: &str) -> Result<Range> {
    let conductor = stack.conductor(layer)?;
    Range::from_minimum(conductor.min_width.value, conductor.min_spacing.value)
}

/// Samples, surrogate and table from a solver of (w, s) in um to (c_self, c_couple) in F/m.
pub fn fit_with<F>(range: Range, budget: usize, solver: &F) -> Result<Fitted>
where
    F: Fn(f64, f64) -> Result<(f64, f64)> + Sync,
{
    let samples = sample::choose(range, budget, solver)?;
    let pair = Pair::fit(range, &samples, Kernel::ThinPlate)?;
    let (table, refinement) = table::build(&pair, &samples)?;
    Ok(Fitted { samples, pair, table, refinement })
}

pub fn standard_command(kit: &str, layer: &str, budget: usize) -> String {
    format!("udcap fit --kit {kit} --layer {layer} --budget {budget}")
}

/// Comment lines of a table: nothing here may depend on the options that ran, the date or the commit.
pub fn header(stack: &Stack, layer: &str, budget: usize, range: Range, fitted: &Fitted) -> Result<Vec<String>> {
    let conductor = stack.conductor(layer)?;
    let table = &fitted.table;
    let solved = table.solved.iter().flatten().filter(|&&flag| flag).count();
    let mut lines = vec![
        format!("{GENERATOR_LINE} from field solves of the four-line pattern (quiet, victim, aggressor, quiet). Rebuild it, never edit it."),
        format!("command: {}", standard_command(&stack.kit, layer, budget)),
        format!("kit {} layer {layer}, range {}, both axes logarithmic", stack.kit, range.describe()),
        "units: width_um and space_um in um, c_self and c_couple in F/m".to_string(),
        "c_self is C[victim][victim] and c_couple is -C[victim][aggressor]".to_string(),
        "lookup: bilinear in (ln width, ln space) on ln c, inside the range only".to_string(),
        "model: ln c over (ln w, ln s) scaled to the unit square, a linear trend plus a thin-plate spline (r^2 ln r) through every solve".to_string(),
        format!(
            "sampling: the four corners and the centre, then one solve at a time at the candidate of a {n} x {n} log grid with the largest estimated error, \
             the larger gap over ln c_self and ln c_couple between the thin-plate and a cubic (r^3) interpolant of the same solves \
             (scores to {SCORE_DIGITS} significant digits, ties to the lower candidate)",
            n = CANDIDATES_PER_AXIS
        ),
        format!(
            "grid: the training lines, refined where lookup and surrogate differ by more than {REFINE_PCT} % at a cell centre or edge midpoint, at most {MAX_NODES} nodes"
        ),
        format!(
            "grid: {} widths x {} spacings = {} nodes, {} carry their own solve, largest difference left {:.3} %{}",
            table.widths.len(),
            table.spaces.len(),
            table.nodes(),
            solved,
            fitted.refinement.largest_pct,
            if fitted.refinement.capped { " (stopped at the node cap)" } else { "" }
        ),
    ];
    for (name, value, unit, source) in [
        ("z_bottom", conductor.z_bottom.value, "um", &conductor.z_bottom.from),
        ("thickness", conductor.thickness.value, "um", &conductor.thickness.from),
        ("min_width", conductor.min_width.value, "um", &conductor.min_width.from),
        ("min_spacing", conductor.min_spacing.value, "um", &conductor.min_spacing.from),
    ] {
        lines.push(format!("stack: {layer} {name} {value} {unit} from {}", describe(source)));
    }
    for band in &stack.dielectrics {
        lines.push(format!("stack: {} z {} to {} um eps_r {} from {}", band.name, band.z_bottom, band.z_top, band.eps_r.value, describe(&band.eps_r.from)));
    }
    lines.push(format!("stack: above the top band from {}", describe(std::slice::from_ref(&stack.above_top))));
    Ok(lines)
}

pub fn samples_csv(samples: &[Sample]) -> String {
    let mut text = String::from("index,width_um,space_um,c_self,c_couple\n");
    for (index, sample) in samples.iter().enumerate() {
        let _ = writeln!(text, "{index},{},{},{:.5e},{:.5e}", sample.width_um, sample.space_um, sample.c_self, sample.c_couple);
    }
    text
}

pub fn table_path(root: &Path, kit: &str, layer: &str) -> PathBuf {
    root.join(format!("build/tables/{kit}/{layer}.csv"))
}

pub fn fit_folder(root: &Path, kit: &str, layer: &str) -> PathBuf {
    root.join(format!("build/fit/{kit}/{layer}"))
}

struct Outcome {
    layer: String,
    table_text: String,
    samples_text: String,
    fitted: Fitted,
    seconds: f64,
}

fn fit_layer(stack: &Stack, layer: &str, budget: usize) -> Result<Outcome> {
    let started = Instant::now();
    let range = layer_range(stack, layer)?;
    let finished = AtomicUsize::new(0);
    let solver = |width: f64, space: f64| -> Result<(f64, f64)> {
        let values = crate::solve::table_level::pattern(stack, layer, width, space)
            .map_err(|error| Error(format!("fit {} {layer}: solve at width {width} um, space {space} um: {error}", stack.kit)))?;
        let count = finished.fetch_add(1, Ordering::SeqCst) + 1;
        eprintln!(
            "fit {} {layer}: solve {count}/{budget} width {width} um space {space} um: c_self {:.5e} c_couple {:.5e} F/m, {} nodes, {:.2} s",
            stack.kit, values.c_self, values.c_couple, values.nodes, values.seconds
        );
        Ok((values.c_self, values.c_couple))
    };
    let fitted = fit_with(range, budget, &solver)?;
    let table_text = fitted.table.render(&header(stack, layer, budget, range, &fitted)?);
    Ok(Outcome { layer: layer.to_string(), table_text, samples_text: samples_csv(&fitted.samples), fitted, seconds: started.elapsed().as_secs_f64() })
}

/// Fits the layers side by side; a layer that fails leaves every table unwritten.
pub fn run(request: &Request) -> Result<()> {
    let stack = crate::kit::load(&request.kit)?;
    let layers: Vec<String> = match &request.layer {
        Some(layer) => vec![stack.conductor(layer)?.name.clone()],
        None => stack.conductors.iter().map(|conductor| conductor.name.clone()).collect(),
    };
    if request.budget < sample::MIN_BUDGET {
        crate::fail!("fit: budget {} is under {} (four corners and the centre)", request.budget, sample::MIN_BUDGET);
    }
    let outcomes: Vec<Result<Outcome>> = pool(request.jobs)?.install(|| layers.par_iter().map(|layer| fit_layer(&stack, layer, request.budget)).collect());

    let failures: Vec<String> = outcomes.iter().filter_map(|outcome| outcome.as_ref().err().map(|error| error.0.clone())).collect();
    if !failures.is_empty() {
        crate::fail!("fit: no table written\n{}", failures.join("\n"));
    }
    for outcome in outcomes.into_iter().flatten() {
        let table_file = table_path(&request.out_root, &request.kit, &outcome.layer);
        let folder = fit_folder(&request.out_root, &request.kit, &outcome.layer);
        if let Some(parent) = table_file.parent() {
            files::create_dir_all(parent)?;
        }
        files::create_dir_all(&folder)?;
        files::write(&table_file, &outcome.table_text)?;
        files::write(folder.join("samples.csv"), &outcome.samples_text)?;
        let table = &outcome.fitted.table;
        println!(
            "fit {} {}: {} solves, {} x {} = {} nodes, {:.1} KB, largest lookup difference {:.3} %, {:.1} s, {}",
            request.kit,
            outcome.layer,
            outcome.fitted.samples.len(),
            table.widths.len(),
            table.spaces.len(),
            table.nodes(),
            outcome.table_text.len() as f64 / 1000.0,
            outcome.fitted.refinement.largest_pct,
            outcome.seconds,
            table_file.display()
        );
    }
    Ok(())
}
