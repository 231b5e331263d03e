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
    pub layer: Option<String>, // None for every conductor
    pub budget: usize,
    pub jobs: Option<usize>,
    pub out_root: PathBuf, // build/ goes under this folder
}

#[derive(Debug, Clone, PartialEq)]
pub struct Fitted {
    pub samples: Vec<Sample>,
    pub pair: Pair,
    pub table: Table,
    pub refinement: Refinement,
}

// jobs threads, or every core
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

// solver takes um, returns F/m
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

// Nothing here may depend on --jobs, --all, the date or the commit, so every fit writes the same bytes.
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
    // stack lines with sources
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

// table rules before writing
fn checked_text(stack: &Stack, layer: &str, budget: usize, range: Range, fitted: &Fitted) -> Result<String> {
    let text = fitted.table.render(&header(stack, layer, budget, range, fitted)?);
    Table::parse(&format!("fit {} {layer}: table before writing", stack.kit), &text)
        .map_err(|error| Error(format!("{error}; the model between {budget} solves breaks a table rule, and a larger --budget places more solves")))?;
    Ok(text)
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
    let table_text = checked_text(stack, layer, budget, range, &fitted)?;
    Ok(Outcome { layer: layer.to_string(), table_text, samples_text: samples_csv(&fitted.samples), fitted, seconds: started.elapsed().as_secs_f64() })
}

// one failure writes no table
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

    // write once every layer passed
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

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::surrogate::table::MAX_NODES;
    use crate::surrogate::table_rules;
    use std::collections::BTreeMap;

    pub(crate) fn known(width: f64, space: f64) -> Result<(f64, f64)> {
        Ok((6.0e-11 * width.powf(0.4) * space.powf(-0.35) + 2.0e-10 * width, 2.5e-11 * width.powf(0.6) * space.powf(-0.8) + 4.0e-12 * width))
    }

    fn range() -> Range {
        Range::from_minimum(0.14, 0.14).unwrap()
    }

    // every file and its bytes
    fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        let mut found = BTreeMap::new();
        if let Ok(entries) = std::fs::read_dir(folder) {
            for entry in entries {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    found.extend(snapshot(&path));
                } else {
                    found.insert(path.clone(), std::fs::read(&path).unwrap());
                }
            }
        }
        found
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("udcap-fit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn training_nodes_carry_their_solves() {
        let fitted = fit_with(range(), 24, &known).unwrap();
        let table = &fitted.table;
        for sample in &fitted.samples {
            let i = table.widths.iter().position(|&w| w == sample.width_um).unwrap();
            let j = table.spaces.iter().position(|&s| s == sample.space_um).unwrap();
            assert!(table.solved[i][j]);
            assert_eq!(table.c_self[i][j], sample::round_significant(sample.c_self, sample::DIGITS));
            assert_eq!(table.c_couple[i][j], sample::round_significant(sample.c_couple, sample::DIGITS));
        }
        assert_eq!(table.solved.iter().flatten().filter(|&&flag| flag).count(), 24);
    }

    #[test]
    fn refinement_brings_the_lookup_within_half_a_percent() {
        let fitted = fit_with(range(), 24, &known).unwrap();
        assert!(!fitted.refinement.capped);
        assert!(fitted.refinement.largest_pct <= REFINE_PCT, "{:?}", fitted.refinement);
        let table = &fitted.table;
        for i in 0..table.widths.len() - 1 {
            for j in 0..table.spaces.len() - 1 {
                let (width, space) = ((table.widths[i] * table.widths[i + 1]).sqrt(), (table.spaces[j] * table.spaces[j + 1]).sqrt());
                let looked_up = table.lookup(width, space).unwrap();
                let ln = fitted.pair.ln_values(width, space);
                assert!((looked_up[0].ln() - ln[0]).abs() < 0.005 && (looked_up[1].ln() - ln[1]).abs() < 0.005);
            }
        }
    }

    #[test]
    fn the_node_cap_holds() {
        // steep, past the cap
        let steep = |width: f64, space: f64| -> Result<(f64, f64)> { Ok(((8.0 * width).exp() * 1e-10, (-3.0 * space).exp() * 1e-11 + (30.0 * width * space).sin().abs() * 1e-12 + 1e-13)) };
        let fitted = fit_with(range(), 24, &steep).unwrap();
        assert!(fitted.table.nodes() <= MAX_NODES);
        assert!(fitted.refinement.capped, "{:?}", fitted.refinement);
    }

    #[test]
    fn a_fit_breaking_the_table_rules_is_refused_before_writing() {
        let stack = crate::kit::load("sky130A").unwrap();
        let fitted = fit_with(range(), 24, &known).unwrap();
        checked_text(&stack, "met1", 24, range(), &fitted).unwrap();

        let swapped = |width: f64, space: f64| known(width, space).map(|(c_self, c_couple)| (c_couple, c_self));
        let fitted = fit_with(range(), 24, &swapped).unwrap();
        let error = checked_text(&stack, "met1", 24, range(), &fitted).unwrap_err().0;
        assert!(error.starts_with("fit sky130A met1: table before writing:") && error.contains("c_couple below c_self"), "{error}");
    }

    #[test]
    fn a_field_fit_too_coarse_for_the_table_rules_writes_nothing() {
        let root = scratch("coarse");
        let request = Request { kit: "sky130A".into(), layer: Some("met1".into()), budget: 6, jobs: Some(2), out_root: root.clone() };
        let error = run(&request).unwrap_err().0;
        assert!(error.contains("fit sky130A met1: table before writing:26: c_self rises with width (space 0.14 um"), "{error}");
        assert!(error.contains("--budget"), "{error}");
        assert!(snapshot(&root).is_empty());
        let _ = std::fs::remove_dir_all(root);
    }

    #[test]
    fn a_table_at_the_node_cap_is_under_50_kb() {
        let stack = crate::kit::load("sky130A").unwrap();
        let mut fitted = fit_with(range(), 24, &known).unwrap();

        // 31 x 32, longest texts
        let widths: Vec<f64> = (0..31).map(|i| 0.1234567 + i as f64 * 0.0100001).map(|w| sample::round_significant(w, 6)).collect();
        let spaces: Vec<f64> = (0..32).map(|j| 0.1234567 + j as f64 * 0.0100001).map(|s| sample::round_significant(s, 6)).collect();
        assert!(widths.len() * spaces.len() <= MAX_NODES);
        fitted.table = Table {
            c_self: vec![vec![1.23456e-100; spaces.len()]; widths.len()],
            c_couple: vec![vec![1.23456e-100; spaces.len()]; widths.len()],
            solved: vec![vec![true; spaces.len()]; widths.len()],
            widths,
            spaces,
        };
        for conductor in &stack.conductors {
            let text = fitted.table.render(&header(&stack, &conductor.name, 1000, range(), &fitted).unwrap());
            assert!(text.len() < 50_000, "{} {} bytes", conductor.name, text.len());
        }
    }

    #[test]
    fn committed_tables_are_under_50_kb_and_read() {
        let folder = crate::paths::in_root("tables").unwrap();
        let tables: Vec<PathBuf> = snapshot(&folder).into_keys().filter(|path| path.extension().is_some_and(|ext| ext == "csv")).collect();
        assert!(!tables.is_empty(), "no committed table under {}", folder.display());
        for path in tables {
            let bytes = std::fs::metadata(&path).unwrap().len();
            assert!(bytes < 50_000, "{} is {bytes} bytes", path.display());
            table_rules::read(&path).unwrap();
        }
    }

    #[test]
    fn the_header_holds_one_standard_command_and_the_sources() {
        let stack = crate::kit::load("sky130A").unwrap();
        let fitted = fit_with(range(), 24, &known).unwrap();
        let lines = header(&stack, "met1", 24, range(), &fitted).unwrap();
        assert!(lines[0].starts_with(GENERATOR_LINE));
        assert_eq!(lines.iter().filter(|line| line.contains("udcap fit --")).count(), 1);
        assert!(lines.contains(&"command: udcap fit --kit sky130A --layer met1 --budget 24".to_string()));
        assert!(lines.iter().any(|line| line.contains("range width 0.14 to 0.56 um, space 0.14 to 1.12 um")));
        assert!(lines.iter().any(|line| line.starts_with("units: ")));
        assert!(lines.iter().any(|line| line.contains("min_width 0.14 um from $PDK_ROOT/") && line.contains(".tlef:")));
        assert!(lines.iter().any(|line| line.contains("z_bottom") && line.contains("sky130A.tech:")));
        assert!(!lines.iter().any(|line| line.contains("--jobs") || line.contains("--all")));
    }

    #[test]
    fn bad_requests_fail_before_solving() {
        let root = scratch("bad");
        let request = Request { kit: "sky130A".into(), layer: Some("met1".into()), budget: 4, jobs: Some(1), out_root: root.clone() };
        assert!(run(&request).unwrap_err().0.contains("budget 4"));
        assert!(run(&Request { budget: 24, jobs: Some(0), ..request.clone() }).unwrap_err().0.contains("--jobs 0"));
        assert!(run(&Request { layer: Some("nolayer".into()), budget: 24, ..request.clone() }).unwrap_err().0.contains("met1"));
        assert!(run(&Request { kit: "nokit".into(), budget: 24, ..request }).is_err());
        assert!(snapshot(&root).is_empty());
        let _ = std::fs::remove_dir_all(root);
    }

    // A budget of 6 leaves the met1 model dipping 0.12 % between solves at minimum spacing, which the
    // table rules refuse. 12 is the least budget at which every sky130A layer passes them.
    #[test]
    fn fits_are_byte_equal_over_jobs_and_all_and_never_write_tables() {
        let budget = 12;
        let roots = [scratch("one"), scratch("four"), scratch("all")];
        for root in &roots {
            std::fs::create_dir_all(root.join("tables/sky130A")).unwrap();
            std::fs::write(root.join("tables/sky130A/met1.csv"), "committed\n").unwrap();
        }
        let project_tables = snapshot(&crate::paths::in_root("tables").unwrap());

        let request = Request { kit: "sky130A".into(), layer: Some("met1".into()), budget, jobs: Some(1), out_root: roots[0].clone() };
        run(&request).unwrap();
        run(&Request { jobs: Some(4), out_root: roots[1].clone(), ..request.clone() }).unwrap();
        run(&Request { layer: None, jobs: Some(4), out_root: roots[2].clone(), ..request }).unwrap();

        let outputs: Vec<BTreeMap<PathBuf, Vec<u8>>> = roots.iter().map(|root| snapshot(root)).collect();
        for name in ["build/tables/sky130A/met1.csv", "build/fit/sky130A/met1/samples.csv"] {
            let first = &outputs[0][&roots[0].join(name)];
            assert_eq!(first, &outputs[1][&roots[1].join(name)], "{name}, --jobs 1 against --jobs 4");
            assert_eq!(first, &outputs[2][&roots[2].join(name)], "{name}, --layer against --all");
        }
        let text = String::from_utf8(outputs[0][&roots[0].join("build/tables/sky130A/met1.csv")].clone()).unwrap();
        assert!(text.contains(&format!("# command: udcap fit --kit sky130A --layer met1 --budget {budget}\n")));
        assert_eq!(std::str::from_utf8(&outputs[0][&roots[0].join("build/fit/sky130A/met1/samples.csv")]).unwrap().lines().count(), budget + 1);

        for (root, output) in roots.iter().zip(&outputs) {
            assert_eq!(output[&root.join("tables/sky130A/met1.csv")], b"committed\n");
            for path in output.keys() {
                assert!(path.starts_with(root.join("build")) || path == &root.join("tables/sky130A/met1.csv"), "{}", path.display());
            }
        }
        let stack = crate::kit::load("sky130A").unwrap();
        for conductor in &stack.conductors {
            assert!(outputs[2].contains_key(&roots[2].join(format!("build/tables/sky130A/{}.csv", conductor.name))));
        }
        assert_eq!(project_tables, snapshot(&crate::paths::in_root("tables").unwrap()));
        for root in roots {
            let _ = std::fs::remove_dir_all(root);
        }
    }
}
